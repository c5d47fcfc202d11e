X{{inst}} {{nodes}} {{cell}}
