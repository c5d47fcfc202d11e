| id | figure | bound | measured | command | reason |
|---|---|---|---|---|---|
| `x` | a row with a cell missing | 5 % | 9 % | `make check` |
