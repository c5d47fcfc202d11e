# A list written for Ensora's tests

| id | kind | figure | bound | measured | command | reason |
|---|---|---|---|---|---|---|
| `check.ss_n40C_1v28.cellA` | left out | cellA at the lowest corner | 10 % | 10.05 % | `make check` | a test row |
| `bench.x.*` | figure | a speed figure | 5x | 1x | `python bench/x.py` | a test row |
| `check.ss_n40C_1v28.cellC` | left out | cellC | 5 % | 6 % | `make check` | a test row |
| `lib.ss_n40C_1v28.cellD` | left out | cellD in make lib's library | 5 % | 6 % | `make lib` | a test row |
| `notbuilt.format.ccs` | not built | CCS | - | - | - | a test row |
