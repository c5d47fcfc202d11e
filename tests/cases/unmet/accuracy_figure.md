| id | kind | figure | bound | measured | command | reason |
|---|---|---|---|---|---|---|
| `check.shipped.timing_median` | figure | median against the kit's tables, listed as a figure | 10 % | 11.4 % | `make check` | a test row that must be refused |
