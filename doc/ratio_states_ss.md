The divider ratio change from N = 16 and 18 to 24 with no divider reset, with NSEL moving in every counter state after the windowed NODE rise, at ss, on the schematic transistors of revision d5b94c6. This file is written by `make ratio-states CORNER=ss` (`girth/ratiochange.py`).

| From N | Counter state | NSEL after the windowed rise (ps) | Periods off 24 |
|---|---|---|---|
| 16 | 0 | 98.6 | 0 |
| 16 | 1 | 598.6 | 0 |
| 16 | 2 | 1098.6 | 0 |
| 16 | 3 | 1598.6 | 0 |
| 16 | 4 | 2098.6 | 0 |
| 16 | 5 | 2598.6 | 0 |
| 16 | 6 | 3098.6 | 0 |
| 16 | 7 | 3598.6 | 0 |
| 18 | 0 | 98.6 | 0 |
| 18 | 1 | 543.0 | 0 |
| 18 | 2 | 987.5 | 0 |
| 18 | 3 | 1431.9 | 0 |
| 18 | 4 | 1876.3 | 0 |
| 18 | 5 | 2320.8 | 0 |
| 18 | 6 | 2765.2 | 0 |
| 18 | 7 | 3209.7 | 0 |
| 18 | 8 | 3654.1 | 0 |

0 of 17 cases leave a period off 24.
