X{{inst}} {{ports}} {{cell}}
