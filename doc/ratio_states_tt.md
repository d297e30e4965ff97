The divider ratio change from N = 16 and 18 to 24 with no divider reset, with NSEL moving in every counter state after the windowed NODE rise, at tt, on the schematic transistors of revision 36aac80. This file is written by `make ratio-states CORNER=tt` (`girth/ratiochange.py`).

| From N | Counter state | NSEL after the windowed rise (ps) | Periods off 24 |
|---|---|---|---|
| 16 | 0 | 99.7 | 0 |
| 16 | 1 | 599.7 | 0 |
| 16 | 2 | 1099.7 | 0 |
| 16 | 3 | 1599.7 | 0 |
| 16 | 4 | 2099.7 | 0 |
| 16 | 5 | 2599.7 | 0 |
| 16 | 6 | 3099.7 | 0 |
| 16 | 7 | 3599.7 | 0 |
| 18 | 0 | 99.6 | 0 |
| 18 | 1 | 544.1 | 0 |
| 18 | 2 | 988.5 | 0 |
| 18 | 3 | 1433.0 | 0 |
| 18 | 4 | 1877.4 | 0 |
| 18 | 5 | 2321.9 | 0 |
| 18 | 6 | 2766.3 | 0 |
| 18 | 7 | 3210.7 | 0 |
| 18 | 8 | 3655.2 | 0 |

0 of 17 cases leave a period off 24.
