X{{tag}} {{ports}} {{cell}}
