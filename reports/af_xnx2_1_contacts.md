# Single contacts in af_xnx2_1

20 single contact(s).

| node | layer | location (um) |
|---|---|---|
| XN | licon | (0.365, 0.445) |
| VGND | licon | (0.855, 0.445) |
| X | licon | (1.415, 0.445) |
| li1@(2.050,0.275) | licon | (2.135, 0.445) |
| VGND | licon | (2.595, 0.445) |
| B | licon | (3.205, 0.445) |
| XN | licon | (3.880, 0.445) |
| A | licon | (4.655, 0.445) |
| XN | licon | (1.085, 1.250) |
| A | licon | (1.775, 1.250) |
| B | licon | (3.120, 1.250) |
| A | licon | (3.650, 1.250) |
| B | licon | (4.210, 1.250) |
| X | licon | (0.365, 1.705) |
| VPWR | licon | (0.855, 2.275) |
| XN | mcon | (0.365, 0.530) |
| XN | mcon | (3.880, 0.530) |
| A | mcon | (1.775, 1.190) |
| A | mcon | (3.650, 1.250) |
| X | mcon | (3.880, 1.870) |
