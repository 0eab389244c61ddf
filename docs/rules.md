# Which check tests each rule of the table

Written by `afslice rules` (`make rules`) from src/afslice/tech/rules.csv and the
decks' own runs; tests/test_rules.py writes it again and compares.

Each rule has a probe (src/afslice/qa/coverage.py): a small structure, drawn as a cell
carries it (areaid.standardc over it, implants and wells as the cells draw them), with
the rule's one dimension at the limit and one 5 nm grid step past it (a size: under
and over). All probes lie far apart in one layout, and each tool runs once on it:
Magic's drc(full) and the kit's KLayout deck (feol, beol and offgrid on) on the cases
at the kit's minimum, the project's own deck (src/afslice/tech/afslice.drc) on the cases
at the table's drawn value. A cell names what the tool reports on the case past the
limit that it does not report on the case at it; '-': nothing, the tool passes it.

**54 rules.** Past its limit, every side of every rule fails at least one tool.

| | tests every side | tests some sides |
|---|---|---|
| Magic drc(full) | 37 | 3 |
| kit deck (sky130A_mr.drc) | 31 | 1 |
| own deck (afslice.drc) | 11 | 0 |

Magic and the kit's deck together test 45 of them on every side; the own deck is all that tests the other 9: difftap.2, hvtp.3, npc.4, psd.5a, licon.1, licon.9, licon.15, psd.5b, psd.7.

| rule | what | min | drawn | past the limit | Magic drc(full) | kit deck (sky130A_mr.drc) | own deck (afslice.drc) |
|---|---|---|---|---|---|---|---|
| difftap.1 | width of diff | 0.15 | 0.17 | under | Diffusion width < 0.15um (diff/tap.1) | `difftap.1_a` | - |
| difftap.2 | minimum channel width of nfet_01v8 and pfet_01v8_hvt (the kit's cells draw none narrower) (the gate's width along its poly) | 0.42 | 0.42 | under | - | - | `difftap.2` |
| difftap.3 | diff to diff spacing | 0.27 | 0.3 | under | Diffusion spacing < 0.27um (diff/tap.3) | `difftap.3` | - |
| difftap.8 | nwell enclosure of p+ diff (on the diff's left side) | 0.18 | 0.2 | under | N-well overlap of P-Diffusion < 0.18um (diff/tap.8) | - | - |
| difftap.9 | n+ diff to nwell spacing | 0.34 | 0.37 | under | N-Diffusion spacing to N-well < 0.34um (diff/tap.9) | - | - |
| nwell.1 | nwell width | 0.84 | 0.84 | under | N-well width < 0.84um (nwell.1) | `nwell.1` | - |
| hvtp.1 | hvtp width | 0.38 | 0.38 | under | - | `hvtp.1` | - |
| hvtp.3 | hvtp enclosure of pfet (on the gate's left side) | 0.18 | 0.2 | under | - | - | `hvtp.3` |
| poly.1a | poly width (gate length of nfet_01v8 and pfet_01v8_hvt) | 0.15 | 0.15 | under | poly width < 0.15um (poly.1a) | `poly.1a` | - |
| poly.2 | poly to poly spacing | 0.21 | 0.24 | under | poly spacing < 0.21um (poly.2) | `poly.2` | - |
| poly.4 | poly on field to diff spacing | 0.075 | 0.1 | under | poly spacing to Diffusion < 0.075um (poly.4) | - | - |
| poly.7 | extension of diff beyond poly (on the gate's right side) | 0.25 | 0.28 | under | N-Diffusion overhang of nFET < 0.25um (poly.7) | - | - |
| poly.8 | extension of poly beyond diff (above the diff) | 0.13 | 0.15 | under | poly overhang of transistor < 0.13um (poly.8) | - | - |
| npc.1 | npc width | 0.27 | 0.27 | under | - | `npc.1` | - |
| npc.2 | npc to npc spacing | 0.27 | 0.27 | under | - | `npc.2` | - |
| npc.4 | npc to gate spacing (an npc box on the gate's poly above the diff) | 0.09 | 0.1 | under | - | - | `npc.4` |
| psd.5a | implant enclosure of diff (nsdm on the diff's left side) | 0.125 | 0.13 | under | - | - | `psd.5a` |
| psd.2 | implant (psdm/nsdm) spacing and notch width (two nsdm boxes) | 0.38 | 0.4 | under | - | `nsdm.1` | - |
| licon.1 | licon width and length (exact) (a diff licon's width) | 0.17 | 0.17 | under | N-diffusion contact width < 0.17um (licon.1) | `licon.3` | `licon.1` |
| licon.1 | licon width and length (exact) (a diff licon's width) | 0.17 | 0.17 | over | - | - | `licon.1` |
| licon.2 | licon to licon spacing (two diff licons) | 0.17 | 0.19 | under | Diffusion contact spacing < 0.17um (licon.2) | `licon.2` | - |
| licon.5a | diff enclosure of licon (on the licon's left side) | 0.04 | 0.05 | under | N-diffusion overlap of N-diffusion contact < 0.04um (licon.5a) | - | - |
| licon.5c | diff enclosure of licon on one of two adjacent sides (above and below the licon, its sides one step under) | 0.06 | 0.07 | under | N-diffusion overlap of N-diffusion contact < 0.06um in one direction (licon.5c) | - | - |
| licon.8 | poly enclosure of poly licon (on the licon's left side) | 0.05 | 0.06 | under | poly overlap of poly contact < 0.05um (licon.8) | - | - |
| licon.8a | poly enclosure of poly licon on one of two adjacent sides (above and below the licon, its sides one step under) | 0.08 | 0.09 | under | poly overlap of poly contact < 0.08um in one direction (licon.8a) | - | - |
| licon.11a | diff licon to gate spacing inside areaid.sc (a source licon to its gate) | 0.05 | 0.07 | under | Diffusion contact to standard cell gate < 0.05um (licon.11) | - | - |
| licon.13 | npc to diff licon spacing (an npc box right of a diff licon) | 0.09 | 0.1 | under | - | `licon.4` | `licon.13` |
| licon.14 | poly licon to diff spacing | 0.19 | 0.2 | under | poly contact spacing to diffusion < 0.19um (licon.14) | - | - |
| licon.9 | poly licon to psdm spacing | 0.11 | 0.12 | under | - | - | `licon.9` |
| licon.15 | npc enclosure of poly licon (on the licon's left side) | 0.1 | 0.1 | under | - | - | `licon.15` |
| li.1 | li1 width | 0.17 | 0.17 | under | Local interconnect width < 0.17um (li.1) | `li.1` | - |
| li.3 | li1 to li1 spacing | 0.17 | 0.19 | under | Local interconnect spacing < 0.17um (li.3) | `li.3` | - |
| li.5 | li1 enclosure of licon on one of two adjacent sides (above and below a diff licon, its sides one step under) | 0.08 | 0.085 | under | Local interconnect overlap of diffusion contact < 0.08um in one direction (li.5) | `li.5` | - |
| li.6 | li1 minimum area (um2) (a 0.17 um wide li1 strip's length) | 0.0561 | 0.0561 | under | Local interconnect minimum area < 0.0561um^2 (li.6) | `li.6` | - |
| ct.1 | mcon width and length (exact) (an mcon's width) | 0.17 | 0.17 | under | mcon.width < 0.17um (mcon.1) | `ct.1_a` | `ct.1` |
| ct.1 | mcon width and length (exact) (an mcon's width) | 0.17 | 0.17 | over | - | `ct.1_b` | `ct.1` |
| ct.2 | mcon to mcon spacing | 0.19 | 0.2 | under | mcon.spacing < 0.19um (mcon.2) | `ct.2` | - |
| ct.4 | li1 enclosure of mcon (on the mcon's left side) | 0 | 0 | under | - | `ct.4` | - |
| m1.1 | met1 width | 0.14 | 0.17 | under | Metal1 width < 0.14um (met1.1) | `m1.1` | - |
| m1.2 | met1 to met1 spacing | 0.14 | 0.17 | under | Metal1 spacing < 0.14um (met1.2) | `m1.2` | - |
| m1.4 | met1 enclosure of mcon (on the mcon's left side) | 0.03 | 0.035 | under | Metal1 overlap of local interconnect contact < 0.03um (met1.4) | `791_m1.4` | - |
| m1.5 | met1 enclosure of mcon on one of two adjacent sides (above and below the mcon, its sides one step under) | 0.06 | 0.065 | under | Metal1 overlap of local interconnect contact < 0.06um in one direction (met1.5) | `m1.5` | - |
| m1.6 | met1 minimum area (um2) (a 0.2 um wide met1 strip's length) | 0.083 | 0.083 | under | Metal1 minimum area < 0.083um^2 (met1.6) | `m1.6` | - |
| via.1a | via width and length (exact) (a via's width) | 0.15 | 0.15 | under | Via1 width < 0.26um (via.1a + 2 * via.4a) | `via.1a_a` | - |
| via.1a | via width and length (exact) (a via's width) | 0.15 | 0.15 | over | - | `via.1a_b` | - |
| via.2 | via to via spacing | 0.17 | 0.18 | under | Via1 spacing < 0.06um (via.2 - 2 * via.4a) | `via.2` | - |
| via.4a | met1 enclosure of via (on the via's left side) | 0.055 | 0.06 | under | Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a) | `via.4a` | - |
| via.5a | met1 enclosure of via on one of two adjacent sides (above and below the via, its sides one step under) | 0.085 | 0.09 | under | Metal1 overlap of Via1 < 0.03um in one direction (via.5a - via.4a) | `via.5a` | - |
| m2.1 | met2 width | 0.14 | 0.17 | under | Metal2 width < 0.14um (met2.1) | `m2.1` | - |
| m2.2 | met2 to met2 spacing | 0.14 | 0.17 | under | Metal2 spacing < 0.14um (met2.2) | `m2.2` | - |
| m2.4 | met2 enclosure of via (on the via's left side) | 0.055 | 0.06 | under | Metal2 overlap of Via1 < 0.03um in one direction (met2.5 - met2.4) | `m2.4` | - |
| m2.5 | met2 enclosure of via on one of two adjacent sides (above and below the via, its sides one step under) | 0.085 | 0.09 | under | Metal2 overlap of Via1 < 0.03um in one direction (met2.5 - met2.4) | `m2.5` | - |
| licon.7 | tap enclosure of licon on one of two adjacent sides (above and below a p tap's licon, its sides one step under) | 0.12 | 0.13 | under | P-tap overlap of P-tap contact < 0.12um in one direction (licon.7) | - | - |
| difftap.10 | nwell enclosure of n+ tap (on the tap's left side) | 0.18 | 0.2 | under | N-well overlap of N-tap < 0.18um (diff/tap.10) | - | - |
| difftap.11 | p+ tap to nwell spacing | 0.13 | 0.15 | under | All nwells must contain metal-connected N+ taps (nwell.4); N-well spacing < 1.27um (nwell.2a); N-well width < 0.84um (nwell.1) | - | - |
| psd.5b | implant enclosure of tap (psdm on the tap's left side) | 0.125 | 0.13 | under | - | - | `psd.5b` |
| psd.7 | implant to a diff or tap of the opposite implant (nsdm to a p tap, psdm and nsdm abutting) | 0.13 | 0.14 | under | - | - | `psd.7` |

## The kit deck's rules that fired, as its report describes them

Each line quotes the description the deck's report gives the rule's category, as
written in sky130A_mr.drc (its advice included). The condition under which the deck
checks a rule is in it: 'in periphery' is outside areaid.core (81/2), which no cell
carries, so on a cell it always applies.

- `791_m1.4`: "791_m1.4 : min. m1 enclosure of mcon : 0.03um"
- `ct.1_a`: "ct.1_a : minimum width of mcon : 0.17um"
- `ct.1_b`: "ct.1_b : maximum length of mcon : 0.17um"
- `ct.2`: "ct.2 : min. mcon spacing : 0.19um"
- `ct.4`: "ct.4 : mcon should covered by li"
- `difftap.1_a`: "difftap.1_a : min. diff width in periphery : 0.15um"
- `difftap.3`: "difftap.3 : min. difftap spacing : 0.27um"
- `hvtp.1`: "hvtp.1 : min. hvtp width : 0.38um"
- `li.1`: "li.1 : min. li width outside or crossing areaid:ce : 0.17um"
- `li.3`: "li.3 : min. li spacing outside or crossing areaid:ce : 0.17um"
- `li.5`: "li.5 : min. li enclosure of licon of 2 adjacent edges : 0.08um"
- `li.6`: "li.6 : min. li area : 0.0561um²"
- `licon.2`: "licon.2: min. licon spacing in periphery : 0.17um"
- `licon.3`: "licon.3: min. licon width : 0.17um"
- `licon.4`: "licon.4:  min. licon on diff spacing to npc in periphery : 0.09um"
- `m1.1`: "m1.1 : min. m1 width : 0.14um"
- `m1.2`: "m1.2 : min. m1 spacing : 0.14um"
- `m1.5`: "m1.5 : min. m1 enclosure of mcon of 2 adjacent edges : 0.06um"
- `m1.6`: "m1.6 : min. m1 area : 0.083um²"
- `m2.1`: "m2.1 : min. m2 width : 0.14um"
- `m2.2`: "m2.2 : min. m2 spacing : 0.14um"
- `m2.4`: "m2.4 : min. m2 enclosure of via : 0.055um"
- `m2.5`: "m2.5 : min. m2 enclosure of via of 2 adjacent edges : 0.085um"
- `npc.1`: "npc.1 : min. npc width : 0.27um"
- `npc.2`: "npc.2 : min. npc spacing, should be manually merged if less than : 0.27um"
- `nsdm.1`: "nsdm.1 : min. nsdm spacing in periphery : 0.38um"
- `nwell.1`: "nwell.1 : min. nwell width : 0.84um"
- `poly.1a`: "poly.1a : min. poly width : 0.15um"
- `poly.2`: "poly.2 : min. poly spacing : 0.21um"
- `via.1a_a`: "via.1a_a : min. width of via outside of moduleCut : 0.15um"
- `via.1a_b`: "via.1a_b : maximum length of via : 0.15um"
- `via.2`: "via.2 : min. via spacing : 0.17um"
- `via.4a`: "via.4a : min. m1 enclosure of 0.15um via : 0.055um"
- `via.5a`: "via.5a : min. m1 enclosure of 0.15um via of 2 adjacent edges : 0.085um"
