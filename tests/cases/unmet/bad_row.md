| id | kind | figure | bound | measured | command | reason |
|---|---|---|---|---|---|---|
| `x` | figure | a row with a cell missing | 5 % | 9 % | `make check` |
