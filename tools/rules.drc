if $input.to_s.empty? || $report.to_s.empty?
  raise("usage: klayout -b -r tools/rules.drc -rd input=CELL.gds -rd report=CELL.txt [-rd markers=CELL.lyrdb]")
end
File.delete($report) if File.exist?($report)

source($input)
threads(1)
flat
verbose(false)

# LAYERS
activ = input(1, 0)
cont = input(6, 0)
nsd_block = input(7, 21)
psd = input(14, 0)
nwell = input(31, 0)
pwell_block = input(46, 21)
inductor = input(27, 0)
metal1 = input(8, 0)
metals_2_to_5 = { "metal2" => input(10, 0), "metal3" => input(30, 0), "metal4" => input(50, 0), "metal5" => input(67, 0) }
topmetal2 = input(134, 0)

measured = [activ, metal1, topmetal2] + metals_2_to_5.values
measured.all?(&:is_empty?) && raise("no Activ, Metal1 to Metal5 or TopMetal2 shapes in #{$input}")

report("cicbiquad layout rules", $markers) unless $markers.to_s.empty?

# Each violation is one merged marker, so the two edge pairs of one gap between two wide lines
# count once.
def violations(markers, category)
  merged = markers.merged
  merged.output(category) unless $markers.to_s.empty?
  merged.count
end

# LU.b
# The substrate is what lies outside NWell and PWell:block, the kit deck's PWell. N+ is Activ
# outside pSD and nSD:block, as there.
substrate_reach = 20.0
n_plus = activ.not(psd).not(nsd_block).not(nwell).not(pwell_block)
tie = activ.and(psd).not(nwell).not(pwell_block).interacting(cont)

# The reach is the tie grown by a true 20 um radius, at most 3 nm beyond it. Every portion of N+
# outside the reach counts, and a tie must be contacted. The kit's deck is looser on all three.
# It grows the tie as an octagon, which reaches up to 8% farther off the axes, passes a whole N+
# shape when any part of it is in reach, and takes uncontacted pSD Activ for a tie.
reach = tie.sized(substrate_reach).rounded_corners(0, substrate_reach, 256)
lu_b = violations(n_plus.not(reach), "LU.b")

# WIDE-LINE SPACING
# The wide part of a line is what survives an opening by half the width, so a line of exactly the
# width is not wide. A run counts above its length, with the 1 nm step of the kit's deck.
# The check must be transparent. Shielded, as KLayout has it by default, the Metal edges of a
# wide line hide its own wide edges, and a gap between two wide lines goes unseen (KLayout
# 0.30.8, flat and deep). The kit's deck runs the same check shielded, so it sees a wide line
# only beside a narrow one, and is looser there.
def wide_space(metal, width, space, run, lines = metal)
  wide = lines.sized(-width / 2).sized(width / 2)
  metal.sep(wide, space, projection, projection_limits(run + 0.001, nil), transparent).polygons
end

m1_wide = violations(wide_space(metal1, 0.3, 0.22, 1.0), "M1.e")
m2_5_wide = metals_2_to_5.sum { |name, metal| violations(wide_space(metal, 0.39, 0.24, 1.0), "#{name} Mn.e") }
m_10um = violations(wide_space(metal1, 10.0, 0.6, 10.0), "M1.f") +
  metals_2_to_5.sum { |name, metal| violations(wide_space(metal, 10.0, 0.6, 10.0), "#{name} Mn.f") }

# The kit's deck leaves TopMetal2 under the inductor marker out of the wide lines, as its rule
# table says, and so do we.
tm2_wide = violations(wide_space(topmetal2, 5.0, 5.0, 50.0, topmetal2.not(inductor)), "TM2.bR")

# REPORT
# Written whole or not at all, so that a crash leaves no report to read.
counts = {
  "lu_b_violations" => lu_b,
  "m1_wide_space_violations" => m1_wide,
  "m2_5_wide_space_violations" => m2_5_wide,
  "m_10um_space_violations" => m_10um,
  "tm2_wide_space_violations" => tm2_wide
}
File.write($report + ".part", counts.map { |name, count| "#{name} = #{count}\n" }.join)
File.rename($report + ".part", $report)
