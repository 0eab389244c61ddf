# Single contacts in af_xnx2_1

12 single contact(s).

| node | layer | location (um) |
|---|---|---|
| A | licon | (0.305, 1.250) |
| B | licon | (2.020, 1.250) |
| B | licon | (4.405, 1.250) |
| A | licon | (5.670, 1.250) |
| A | mcon | (2.445, 0.890) |
| met1@(1.090,0.740) | mcon | (4.765, 0.890) |
| A | mcon | (0.305, 1.250) |
| A | mcon | (5.670, 1.250) |
| met1@(1.090,0.740) | mcon | (1.210, 1.670) |
| A | mcon | (4.045, 1.670) |
| B | mcon | (2.020, 2.190) |
| B | mcon | (4.405, 2.190) |
