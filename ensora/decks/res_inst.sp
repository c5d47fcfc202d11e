X{{inst}} {{ports}} {{subckt}}
