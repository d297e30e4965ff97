The divider ratio change from N = 16 and 18 to 24 with no divider reset, with NSEL moving in every counter state after the windowed NODE rise, at ff, on the schematic transistors of revision 36aac80. This file is written by `make ratio-states CORNER=ff` (`girth/ratiochange.py`).

| From N | Counter state | NSEL after the windowed rise (ps) | Periods off 24 |
|---|---|---|---|
| 16 | 0 | 100.3 | 0 |
| 16 | 1 | 600.3 | 0 |
| 16 | 2 | 1100.3 | 0 |
| 16 | 3 | 1600.3 | 0 |
| 16 | 4 | 2100.3 | 0 |
| 16 | 5 | 2600.3 | 0 |
| 16 | 6 | 3100.3 | 0 |
| 16 | 7 | 3600.3 | 0 |
| 18 | 0 | 100.3 | 0 |
| 18 | 1 | 544.7 | 0 |
| 18 | 2 | 989.2 | 0 |
| 18 | 3 | 1433.6 | 0 |
| 18 | 4 | 1878.0 | 0 |
| 18 | 5 | 2322.5 | 0 |
| 18 | 6 | 2766.9 | 0 |
| 18 | 7 | 3211.4 | 0 |
| 18 | 8 | 3655.8 | 0 |

0 of 17 cases leave a period off 24.
