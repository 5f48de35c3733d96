# Wide-metal spacing: the space beside a wide line over a long parallel run (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)

source($input, $top_cell)
report("own widemetal", $report)
deep

# Lines wider than w: what survives an opening by half of w (a line of exactly w does not)
def wider(layer, w)
  layer.sized(-w / 2.0).sized(w / 2.0).and(layer)
end

# Space under s between a line wider than w and any other shape, over a run above run
# The narrow shapes are taken as the rest of the layer, since a separation check skips shapes that overlap
def wide_space(layer, w, s, run, name, text)
  wide = wider(layer, w)
  limits = projection_limits(run + 0.001, nil)
  wide.separation(layer.not(wide), s, projection, limits).output(name, text)
  wide.space(s, projection, limits).output(name, text)
end

metals = [[8, "M1", 0.30, 0.22], [10, "M2", 0.39, 0.24], [30, "M3", 0.39, 0.24], [50, "M4", 0.39, 0.24], [67, "M5", 0.39, 0.24]]
metals.each do |number, name, w, s|
  layer = input(number, 0)
  wide_space(layer, w, s, 1.0, "#{name}.e", "#{name}.e: space < #{s} um beside a line wider than #{w} um, run over 1 um")
  wide_space(layer, 10.0, 0.6, 10.0, "#{name}.f", "#{name}.f: space < 0.6 um beside a line wider than 10 um, run over 10 um")
end

topmetal2 = input(134, 0)
wide_space(topmetal2, 5.0, 5.0, 50.0, "TM2.bR", "TM2.bR: space < 5 um beside a line wider than 5 um, run over 50 um")
