| id | kind | figure | bound | measured | command | reason |
|---|---|---|---|---|---|---|
| `validate.heldout.cellA.A->Y.cell_rise` | left out | a left-out row that names a figure, not an item | 5 % | 9 % | `ensora validate` | a test row that must be refused |
