# Single contacts in af_xnx2_1

20 single contact(s).

| node | layer | location (um) |
|---|---|---|
| XN | licon | (0.460, 0.445) |
| VGND | licon | (0.950, 0.445) |
| X | licon | (1.510, 0.445) |
| li1@(2.145,0.275) | licon | (2.230, 0.445) |
| VGND | licon | (2.690, 0.445) |
| B | licon | (3.300, 0.445) |
| XN | licon | (3.975, 0.445) |
| A | licon | (4.750, 0.445) |
| XN | licon | (1.180, 1.250) |
| A | licon | (1.870, 1.250) |
| B | licon | (3.215, 1.250) |
| A | licon | (3.745, 1.250) |
| B | licon | (4.305, 1.250) |
| X | licon | (0.460, 1.705) |
| VPWR | licon | (0.950, 2.275) |
| XN | mcon | (0.460, 0.530) |
| XN | mcon | (3.975, 0.530) |
| A | mcon | (1.870, 1.190) |
| A | mcon | (3.745, 1.250) |
| X | mcon | (3.975, 1.870) |
