# afslice's own KLayout DRC deck: the rules of src/afslice/tech/rules.csv that neither Magic's
# drc(full) nor the kit's deck (sky130A_mr.drc, feol and beol on) tests on a cell, each at the
# table's drawn value (the kit's minimum plus the recorded margin). docs/rules.md says which
# tool tests each rule of the table and shows it by a planted case (`afslice rules`).
#
#   klayout -b -r afslice.drc -rd input=CELL.gds -rd top_cell=CELL -rd report=OUT.lyrdb \
#           -rd licon_size=0.17 ... (one -rd per row of rules.csv: its key and drawn value)
#
# afslice.tools.klayout_drc.own runs it with every value from rules.csv. A missing value, a
# missing input or a layer the rules read that the cell does not carry stops the deck with an
# error: a check with nothing to look at is not a pass.

source($input, $top_cell)
report("afslice own rules on #{$top_cell}", $report)
deep
threads(1)

def value(key)
  v = eval("$#{key}")
  v or raise "afslice.drc: no value for rule #{key} (-rd #{key}=um)"
  v.to_f
end

diff  = input(65, 20)
tap   = input(65, 44)
nwell = input(64, 20)
poly  = input(66, 20)
licon = input(66, 44)
npc   = input(95, 20)
nsdm  = input(93, 44)
psdm  = input(94, 20)
hvtp  = input(78, 44)
mcon  = input(67, 44)

# the layers the cell under test must carry (-rd require=diff,poly,...): one it lacks stops
# the deck. The kit cells alone, run only to subtract their own faults from an arrangement's
# (afslice.signoff), require none.
layers = { "diff" => diff, "tap" => tap, "nwell" => nwell, "poly" => poly, "licon1" => licon,
           "npc" => npc, "nsdm" => nsdm, "psdm" => psdm, "hvtp" => hvtp, "mcon" => mcon }
($require || "").split(",").each do |name|
  layers[name] or raise "afslice.drc: -rd require names an unknown layer #{name}"
  # the cause before the path: the wrapper's one-line error keeps the first 200 characters
  layers[name].is_empty? and raise "afslice.drc: cell #{$top_cell} has no #{name}: nothing to check (#{$input})"
end

difftap   = diff.or(tap)
gate      = poly.and(diff)
pgate     = gate.and(nwell)
# a poly licon: on poly and on no diff or tap (licon.5 forbids one on both)
polylicon = licon.interacting(poly).not_interacting(difftap)
difflicon = licon.interacting(difftap)
implant   = nsdm.or(psdm)

# licon.1, ct.1: every cut exactly the table's square; two cuts that touch or overlap merge
# into one shape that is not that square, and are flagged too
[["licon.1", licon, value("licon_size")], ["ct.1", mcon, value("mcon_size")]].each do |rule, cuts, s|
  all = cuts.merged
  all.not(all.rectangles.with_bbox_width(s).with_bbox_height(s))
     .output(rule, "#{rule}: cut not a #{s} um square")
end

# difftap.2: channel width of every nfet_01v8 and pfet_01v8_hvt, the length of each gate edge
# that lies on its poly's edge
gate.edges.and(poly.edges).with_length(nil, value("channel_width"))
    .output("difftap.2", "difftap.2: channel width < #{value("channel_width")} um")

# hvtp.3: hvtp round every pfet gate (a gate in nwell)
hvtp.enclosing(pgate, value("hvtp_encl_pfet"), euclidian)
    .output("hvtp.3", "hvtp.3: hvtp enclosure of a pfet gate < #{value("hvtp_encl_pfet")} um")
pgate.not_inside(hvtp).output("hvtp.3", "hvtp.3: pfet gate not inside hvtp")

# npc.4: npc to gate
npc.separation(gate, value("npc_to_gate"), euclidian)
   .output("npc.4", "npc.4: npc to gate < #{value("npc_to_gate")} um")
npc.and(gate).output("npc.4", "npc.4: npc over a gate")

# licon.13: npc to a diff or tap licon
npc.separation(difflicon, value("npc_to_difflicon"), euclidian)
   .output("licon.13", "licon.13: npc to diff licon < #{value("npc_to_difflicon")} um")
npc.and(difflicon).output("licon.13", "licon.13: npc over a diff licon")

# licon.15: npc round every poly licon
npc.enclosing(polylicon, value("npc_encl_polylicon"), euclidian)
   .output("licon.15", "licon.15: npc enclosure of poly licon < #{value("npc_encl_polylicon")} um")
polylicon.not_inside(npc).output("licon.15", "licon.15: poly licon not inside npc")

# licon.9: poly licon to psdm
polylicon.separation(psdm, value("polylicon_to_psdm"), euclidian)
   .output("licon.9", "licon.9: poly licon to psdm < #{value("polylicon_to_psdm")} um")
polylicon.and(psdm).output("licon.9", "licon.9: poly licon in psdm")

# psd.5a, psd.5b: implant round every diff and tap; where an nsdm and a psdm abut over a
# butted diff or tap, the edge between them is inside the two together and is not checked
[["psd.5a", diff, "impl_encl_diff"], ["psd.5b", tap, "impl_encl_tap"]].each do |rule, dt, key|
  implant.enclosing(dt, value(key), euclidian)
         .output(rule, "#{rule}: implant enclosure of #{dt == diff ? "diff" : "tap"} < #{value(key)} um")
  dt.not_inside(implant).output(rule, "#{rule}: #{dt == diff ? "diff" : "tap"} not inside an implant")
end

# psd.7: an implant to a diff or tap of the other implant
nsdm.separation(difftap.and(psdm), value("impl_to_opposite"), euclidian)
    .output("psd.7", "psd.7: nsdm to p+ diff or tap < #{value("impl_to_opposite")} um")
psdm.separation(difftap.and(nsdm), value("impl_to_opposite"), euclidian)
    .output("psd.7", "psd.7: psdm to n+ diff or tap < #{value("impl_to_opposite")} um")
