# ==============================================================================
# essmir_own.drc              Latch-up and wide-metal spacing rules
# ==============================================================================

# ------------------------------------------------------------------------------
# Input and report
# ------------------------------------------------------------------------------
# A layout that can't be read must stop the run, because an empty report
# would read as clean.
raise "essmir_own: no input given (-rd input=GDS)"        if $input.to_s.empty?
raise "essmir_own: input #{$input} can't be read"         unless File.file?($input) && File.readable?($input)
raise "essmir_own: no top cell given (-rd top_cell=CELL)" if $top_cell.to_s.empty?
raise "essmir_own: no report given (-rd report=LYRDB)"    if $report.to_s.empty?

# KLayout takes a relative report path from the layout's folder, so both
# paths are fixed to the working folder first.
$input  = File.expand_path($input)
$report = File.expand_path($report)

source($input, $top_cell)

# Minkowski sums below need flat regions
flat
threads(1)

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
activ     = input(1, 0)
nsd_block = input(7, 21)
psd       = input(14, 0)
nwell     = input(31, 0)

metals = {
  "M1"  => input(8, 0),
  "M2"  => input(10, 0),
  "M3"  => input(30, 0),
  "M4"  => input(50, 0),
  "M5"  => input(67, 0),
  "TM2" => input(134, 0),
}

checked = [activ, psd, nwell] + metals.values
if checked.all? { |layer| layer.is_empty? }
  raise "essmir_own: cell #{$top_cell} has no shapes on Activ, pSD, NWell or Metal1 to TopMetal2"
end

# Opened only now, because KLayout writes an open report even when the
# script stops with an error.
report("Essmir own rules", $report)

# ------------------------------------------------------------------------------
# LU.b  N+ active outside NWell within 20 um of a substrate tie
# ------------------------------------------------------------------------------
# N+ and ties are derived as in the PDK's deck. The ties are grown by a
# 64-gon inscribed in a 20 um circle, with vertices on both axes and
# coordinates truncated toward its centre. The grown tie therefore never
# reaches past 20 um, so every N+ point it leaves out is flagged, and no
# point nearer than 19.97 um is.
lu_reach    = 20.0
lu_sides    = 64

n_active    = activ.not(psd.join(nsd_block)).not(nwell)
ptap        = activ.and(psd).not(nwell)

reach_dbu   = (lu_reach / dbu).round
corners     = (0...lu_sides).map do |i|
  angle = 2.0 * Math::PI * i / lu_sides
  RBA::Point::new((reach_dbu * Math.cos(angle)).truncate, (reach_dbu * Math.sin(angle)).truncate)
end
tie_reach   = DRC::DRCLayer::new(self, ptap.data.minkowski_sum(RBA::Polygon::new(corners)))

n_active.not(tie_reach).output("LU.b",
  "N+ active outside NWell further than #{lu_reach} um from every ptap")

# ------------------------------------------------------------------------------
# Spacing beside wide lines
# ------------------------------------------------------------------------------
# Each rule: metal, width and parallel run that must both be exceeded, and
# the space then required. The wide part of a line is found by opening the
# metal by half the width, which keeps only what is wider than the width.
#
# The check is transparent because a wide line's own metal edge lies on its
# wide edge and would otherwise shield it, hiding every pair of wide lines.
# A pair of wide lines is then reported twice, once from each side.
wide_rules = [
  # name         metal   width   run    space
  ["M1.wide",    "M1",    0.30,   1.0,   0.22],
  ["M2.wide",    "M2",    0.39,   1.0,   0.24],
  ["M3.wide",    "M3",    0.39,   1.0,   0.24],
  ["M4.wide",    "M4",    0.39,   1.0,   0.24],
  ["M5.wide",    "M5",    0.39,   1.0,   0.24],
  ["M1.wide10",  "M1",   10.0,   10.0,   0.60],
  ["M2.wide10",  "M2",   10.0,   10.0,   0.60],
  ["M3.wide10",  "M3",   10.0,   10.0,   0.60],
  ["M4.wide10",  "M4",   10.0,   10.0,   0.60],
  ["M5.wide10",  "M5",   10.0,   10.0,   0.60],
  ["TM2.wide",   "TM2",   5.0,   50.0,   5.00],
]

wide_rules.each do |name, metal_name, width, run, space|
  metal = metals[metal_name]
  wide  = metal.sized(-width / 2.0).sized(width / 2.0)

  metal.separation(wide, space.um, projection, projecting > run.um, transparent).output(name,
    "#{metal_name} space under #{space} um beside a line wider than #{width} um over a run above #{run} um")
end
