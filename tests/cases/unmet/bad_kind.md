| id | kind | figure | bound | measured | command | reason |
|---|---|---|---|---|---|---|
| `bench.x.speed` | waived | a row of a kind the list does not have | 5x | 1x | `python bench/x.py` | a test row that must be refused |
