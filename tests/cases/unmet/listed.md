# A list written for Ensora's tests

| id | figure | bound | measured | command | reason |
|---|---|---|---|---|---|
| `validate.heldout.cellA.A->Y.cell_rise` | held-out cell_rise of cellA | 5 % | 9 % | `ensora validate` | a test row |
| `check.shipped.*` | medians against the shipped tables | 25 % | 30 % | `make check` | a test row |
