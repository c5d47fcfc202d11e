* ---- Copy of {{cell}} for pin {{pin}}; the cell has no output, so no other input and no load
X{{inst}} {{ports}} {{cell}}
