# klayout -b -r layout/spacing.drc -rd gds=PATH
# the kit's wide-line space rules M1.e and Mn.e, metal1 to metal5. The kit's deck checks them against
# a sized copy of the same metal, which missed two wide metal2 lines side by side, so here every edge
# is checked against the edges of the wide parts

source($gds)
flat

# name, layer, line wider than (um), least space (um)
rules = [
  ["M1.e", 8, 0.30, 0.22],
  ["M2.e", 10, 0.39, 0.24],
  ["M3.e", 30, 0.39, 0.24],
  ["M4.e", 50, 0.39, 0.24],
  ["M5.e", 67, 0.39, 0.24],
]
run = 1.0

errors = 0
rules.each do |name, number, width, space|
  metal = input(number, 0).merged
  wide = metal.sized(-width / 2).sized(width / 2)
  wide_edges = wide.edges & metal.edges
  pairs = metal.edges.separation(wide_edges, space, projection_limits(run + 0.001, nil))

  # a pair of wide lines is found from both sides, once a place
  places = pairs.polygons.merged
  puts "#{name} #{places.count}"
  places.data.each do |polygon|
    centre = polygon.bbox.center
    puts format("  %s at (%.3f, %.3f)", name, centre.x * dbu, centre.y * dbu)
  end
  errors += places.count
end

raise "#{errors} wide-line space errors in #{$gds}" if errors > 0
puts "no wide-line space errors in #{$gds}"
