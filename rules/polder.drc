require "json"

@deck = "polder.drc"
@rules = %w(ring.nmos ring.pmos nplus.space storage.distance
            template.size template.rails template.vbn template.pins template.metal3 template.nwell template.psd)

def polder_fail(message)
  puts "#{@deck} FAIL: #{message}"
  exit 1
end

def um(value)
  format("%.3f", value)
end

def dbu_um(value)
  um(value * @dbu)
end

def at(point)
  "(#{dbu_um(point.x)}, #{dbu_um(point.y)})"
end

# template

def template_value(path)
  path.split(".").inject(@template) do |node, key|
    raise "template #{@template_path} has no #{path}" unless node.is_a?(Hash) && node.key?(key)
    node[key]
  end
end

def template_number(path)
  value = template_value(path)
  unless value.is_a?(Numeric) && value > 0
    raise "template #{path} is not a positive number: #{value.inspect}"
  end
  value.to_f
end

def template_count(path)
  value = template_number(path)
  raise "template #{path} must be a whole number: #{value}" unless value == value.round
  value.round
end

def kit_rule(name)
  root = ENV["PDK_ROOT"]
  raise "PDK_ROOT is not set, so the kit's #{name} is unknown" if root.nil? || root.empty?
  file = File.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
  raise "the kit's rule values are missing (#{file})" unless File.readable?(file)
  rules = JSON.parse(File.read(file))["drc_rules"]
  unless rules.is_a?(Hash) && rules[name].is_a?(Numeric) && rules[name] > 0
    raise "the kit's rule values (#{file}) have no #{name}"
  end
  rules[name].to_f
end

# to database units, refusing a value off the grid
def to_dbu(value, path)
  units = value / @dbu
  raise "template #{path} #{value} is off the #{@dbu} um database grid" if (units - units.round).abs > 1e-6
  units.round
end

# markers

def run?(rule)
  @selected.nil? || @selected.any? { |name| rule == name || rule.start_with?(name + ".") }
end

def mark(rule, shape, message)
  @markers[rule] += 1
  category = @categories[rule] ||= @rdb.create_category(rule)
  item = @rdb.create_item(@rdb_cell.rdb_id, category.rdb_id)
  item.add_value(shape.to_dtype(@dbu))
  item.add_value(message)
  # a cell without rings has a marker on every gate, which the report holds
  return if @guard == "none" && rule.start_with?("ring.")
  if @markers[rule] <= 10
    puts "  #{rule} at #{at(shape.bbox.center)}: #{message}"
  elsif @markers[rule] == 11
    puts "  #{rule}: further markers only in the report"
  end
end

def note(rule, text)
  @notes[rule] = text
end

# geometry

def point_segment(px, py, ax, ay, bx, by)
  dx = bx - ax
  dy = by - ay
  length = dx * dx + dy * dy
  t = length == 0 ? 0.0 : [[((px - ax) * dx + (py - ay) * dy).to_f / length, 0.0].max, 1.0].min
  x = ax + t * dx - px
  y = ay + t * dy - py
  [Math.sqrt(x * x + y * y), t]
end

def edge_distance(a, b)
  return 0.0 if a.intersects?(b)
  [point_segment(a.p1.x, a.p1.y, b.p1.x, b.p1.y, b.p2.x, b.p2.y)[0],
   point_segment(a.p2.x, a.p2.y, b.p1.x, b.p1.y, b.p2.x, b.p2.y)[0],
   point_segment(b.p1.x, b.p1.y, a.p1.x, a.p1.y, a.p2.x, a.p2.y)[0],
   point_segment(b.p2.x, b.p2.y, a.p1.x, a.p1.y, a.p2.x, a.p2.y)[0]].min
end

# smallest distance between two polygons, zero where they touch, with the edges that give it
def polygon_distance(a, b)
  best = nil
  a.each_edge do |edge_a|
    b.each_edge do |edge_b|
      distance = edge_distance(edge_a, edge_b)
      best = [distance, edge_a, edge_b] if best.nil? || distance < best[0]
    end
  end
  if RBA::Region.new(a).interacting(RBA::Region.new(b)).count > 0
    best[0] = 0.0
  end
  best
end

def box_gap(a, b)
  dx = [b.left - a.right, a.left - b.right, 0].max
  dy = [b.bottom - a.top, a.bottom - b.top, 0].max
  Math.sqrt(dx * dx + dy * dy)
end

# top cell labels as [name, point, metal] with metal 1 or 2
def top_labels
  labels = []
  { 1 => [[8, 25], [8, 2], [8, 0]], 2 => [[10, 25], [10, 2], [10, 0]] }.each do |metal, layers|
    layers.each do |layer, datatype|
      index = @layout.find_layer(layer, datatype)
      next if index.nil?
      @top.shapes(index).each do |shape|
        labels << [shape.text_string, shape.text.position, metal] if shape.is_text?
      end
    end
  end
  labels
end

# ring rules

# the largest contact spacing along the loop around each hole, measured on the centre line
def contact_gaps(ring, contacts)
  width = 2.0 * ring.area / ring.perimeter
  centres = contacts.interacting(RBA::Region.new(ring)).each.map { |contact| contact.bbox.center }
  gaps = []
  ring.holes.times do |index|
    hole = RBA::Polygon.new(ring.each_point_hole(index).to_a)
    points = hole.sized((width / 2.0).round).each_point_hull.to_a
    edges = points.each_index.map { |k| [points[k], points[(k + 1) % points.size]] }
    lengths = edges.map { |p, q| p.distance(q) }
    perimeter = lengths.sum
    positions = []
    centres.each do |centre|
      best = nil
      start = 0.0
      edges.each_with_index do |(p, q), k|
        distance, t = point_segment(centre.x, centre.y, p.x, p.y, q.x, q.y)
        best = [distance, start + t * lengths[k]] if best.nil? || distance < best[0]
        start += lengths[k]
      end
      positions << [best[1], centre] if best[0] <= width
    end
    if positions.empty?
      gaps << [perimeter, nil, nil]
      next
    end
    positions.sort_by! { |position, _| position }
    positions.each_with_index do |(position, centre), k|
      following, next_centre = positions[(k + 1) % positions.size]
      gap = k + 1 < positions.size ? following - position : perimeter - position + following
      gaps << [gap, centre, next_centre]
    end
  end
  gaps.max_by { |gap, _, _| gap }
end

def ring_rule(rule, taps, gates, tap_name, gate_name)
  holes = RBA::Region.new
  rings = 0
  widest = nil
  taps.each do |ring|
    next if ring.holes == 0
    good = true
    RBA::Region.new(ring).width_check(@activ_width).each do |pair|
      mark(rule, pair, "#{tap_name} ring #{dbu_um(pair.distance)} um wide, under the kit's Activ width of #{dbu_um(@activ_width)} um (Act.a)")
      good = false
    end
    gap, from, to = contact_gaps(ring, @contacts)
    widest = gap if from && (widest.nil? || gap > widest)
    if from.nil?
      mark(rule, ring, "#{tap_name} ring has no contact")
      good = false
    elsif gap > @contact_pitch + 0.5
      mark(rule, ring, "#{tap_name} ring contacts #{dbu_um(gap)} um apart along the ring between #{at(from)} and #{at(to)} (pitch #{dbu_um(@contact_pitch)} um)")
      good = false
    end
    next unless good
    rings += 1
    ring.holes.times { |index| holes.insert(RBA::Polygon.new(ring.each_point_hole(index).to_a)) }
  end
  outside = gates.not_inside(holes.merged)
  outside.each do |gate|
    mark(rule, gate, "#{gate_name} gate outside the hole of every closed, contacted #{tap_name} ring")
  end
  spacing = widest ? ", widest contact spacing #{dbu_um(widest)} um" : ""
  note(rule, "#{gates.count} #{gate_name} gates, #{tap_name} rings #{rings}#{spacing}")
end

# n+ pieces as [polygon, net, island], where the gates split an island into pieces
def nplus_pieces
  islands = @nactiv.data.merged.each.to_a
  pieces = []
  covered = RBA::Region.new
  @circuit.each_net do |net|
    shapes = @l2n.shapes_of_net(net, @nsd.data, true).merged
    shapes.each { |polygon| pieces << [polygon, net.cluster_id] }
    covered += shapes
  end
  floating = 0
  (@nsd.data.merged - covered).each do |polygon|
    floating += 1
    pieces << [polygon, "floating #{floating}"]
  end
  pieces.map do |polygon, net|
    island = islands.index do |candidate|
      candidate.bbox.contains?(polygon.bbox.center) &&
        RBA::Region.new(candidate).interacting(RBA::Region.new(polygon)).count > 0
    end
    island ||= islands.index { |candidate| RBA::Region.new(candidate).interacting(RBA::Region.new(polygon)).count > 0 }
    [polygon, net, island]
  end
end

def net_name(net)
  @names[net] || (net.is_a?(String) ? net : "unnamed net #{net}")
end

def label_names
  names = {}
  top_labels.each do |name, point, metal|
    net = @l2n.probe_net(metal == 1 ? @metal1.data : @metal2.data, point)
    next if net.nil?
    names[net.cluster_id] = names[net.cluster_id] ? "#{names[net.cluster_id]},#{name}" : name
  end
  names
end

# template rules

def region_of(box)
  RBA::Region.new(box)
end

def template_rules
  boundary = (input(189, 4) + input(189, 0)).data.merged
  if boundary.count != 1 || !boundary.is_box?
    mark("template.size", @top.bbox, "the cell boundary (prBoundary) is #{boundary.count == 0 ? 'missing' : 'not one rectangle'}")
    raise "no cell boundary (prBoundary 189/4) to judge the template against"
  end
  box = boundary.bbox
  width = box.width
  height = box.height

  # size
  if box.left != 0 || box.bottom != 0
    mark("template.size", box, "cell origin at #{at(box.p1)}, not at (0, 0)")
  end
  if width % @site != 0
    mark("template.size", box, "cell width #{dbu_um(width)} um is not a whole number of #{dbu_um(@site)} um sites")
  end
  if height != @height
    mark("template.size", box, "cell height #{dbu_um(height)} um is not #{@height_tracks} tracks (#{dbu_um(@height)} um)")
  end
  note("template.size", "#{dbu_um(width)} x #{dbu_um(height)} um")

  labels = top_labels
  metal1 = @metal1.data.merged
  metal2 = @metal2.data.merged

  # rails
  { "VSS" => RBA::Box.new(box.left, box.bottom, box.right, box.bottom + @rail),
    "VDD" => RBA::Box.new(box.left, box.top - @rail, box.right, box.top) }.each do |name, rail|
    (region_of(rail) - metal1).each do |gap|
      mark("template.rails", gap, "#{name} rail has no Metal1 here")
    end
    unless labels.any? { |text, point, metal| text == name && metal == 1 && rail.contains?(point) }
      mark("template.rails", rail, "#{name} rail has no #{name} label on Metal1")
    end
  end

  # vbn track
  if @vbn_mode == "none"
    note("template.vbn", "no VBN track (vbn=none)")
  else
    points = labels.select { |text, _, metal| text == "VBN" && metal == 2 }.map { |_, point, _| point }
    tracks = @metal2_pin.data.merged.each.select { |pin| points.any? { |point| pin.bbox.contains?(point) } }
    if tracks.empty?
      mark("template.vbn", box, "no Metal2 pin labelled VBN")
    end
    low = @vbn_centre - @vbn_width / 2
    high = @vbn_centre + @vbn_width / 2
    tracks.each do |track|
      extent = track.bbox
      expected = RBA::Box.new(box.left, box.bottom + low, box.right, box.bottom + high)
      if extent != expected
        mark("template.vbn", track, "VBN track spans #{at(extent.p1)} to #{at(extent.p2)}, not y #{dbu_um(low)} to #{dbu_um(high)} across the whole width")
      end
      (region_of(extent) - metal2).each do |gap|
        mark("template.vbn", gap, "VBN pin has no Metal2 here")
      end
      { "VSS" => [box.bottom, box.bottom + @rail], "VDD" => [box.top - @rail, box.top] }.each do |name, (rail_low, rail_high)|
        if extent.bottom < rail_high && extent.top > rail_low
          mark("template.vbn", track, "VBN track on or over the #{name} rail (y #{dbu_um(extent.bottom)} to #{dbu_um(extent.top)} against #{dbu_um(rail_low)} to #{dbu_um(rail_high)})")
        end
      end
    end
  end

  # signal pins
  pins = {}
  @metal2_pin.data.merged.each do |pin|
    names = labels.select { |_, point, metal| metal == 2 && pin.bbox.contains?(point) }.map { |text, _, _| text }.uniq
    if names.empty?
      mark("template.pins", pin, "Metal2 pin without a label")
      next
    end
    names.each do |name|
      next if %w(VBN VDD VSS).include?(name)
      pins[name] = pin
      extent = pin.bbox
      centre = extent.left + extent.right
      if centre % (2 * @pin_pitch) != 0
        mark("template.pins", pin, "pin #{name} at x #{um(centre * @dbu / 2)} is off the #{dbu_um(@pin_pitch)} um pin tracks")
      end
      if extent.width != @pin_width
        mark("template.pins", pin, "pin #{name} is #{dbu_um(extent.width)} um wide, not #{dbu_um(@pin_width)} um")
      end
      if extent.height < @pin_length
        mark("template.pins", pin, "pin #{name} is #{dbu_um(extent.height)} um long, under #{dbu_um(@pin_length)} um")
      end
    end
  end
  pins.each do |name, pin|
    next unless name.end_with?("_N")
    partner = pins[name[0...-2]]
    if partner.nil?
      mark("template.pins", pin, "pin #{name} has no partner #{name[0...-2]}")
      next
    end
    track = (pin.bbox.left + pin.bbox.right) / (2.0 * @pin_pitch)
    other = (partner.bbox.left + partner.bbox.right) / (2.0 * @pin_pitch)
    if (track - other).abs != 1.0
      mark("template.pins", pin, "pins #{name[0...-2]} and #{name} are on tracks #{um(other)} and #{um(track)}, not adjacent tracks")
    end
  end
  note("template.pins", "#{pins.size} signal pins")

  # a Metal3-free column over each signal pin's track, across the whole cell, for its access via
  pins.each do |name, pin|
    centre = (pin.bbox.left + pin.bbox.right) / 2
    column = region_of(RBA::Box.new(centre - @metal3_halo, box.bottom, centre + @metal3_halo, box.top))
    (@metal3.data & column).merged.each do |piece|
      mark("template.metal3", piece, "Metal3 at #{at(piece.bbox.p1)} is within #{dbu_um(@metal3_halo)} um of pin #{name}'s track")
    end
  end
  note("template.metal3", "columns of #{dbu_um(@metal3_halo)} um each side of #{pins.size} pin tracks")

  # wells and implants kept inside the edge
  { "template.nwell" => [@nwell, @nwell_edge, "NWell"], "template.psd" => [@psd, @psd_edge, "pSD"] }.each do |rule, (layer, edge, name)|
    inner = region_of(RBA::Box.new(box.left + edge, box.bottom + edge, box.right - edge, box.top - edge))
    layer.data.merged.each do |shape|
      extent = shape.bbox
      margins = { "left" => extent.left - box.left, "bottom" => extent.bottom - box.bottom,
                  "right" => box.right - extent.right, "top" => box.top - extent.top }
      side, margin = margins.min_by { |_, value| value }
      (RBA::Region.new(shape) - inner).each do |piece|
        mark(rule, piece, "#{name} #{dbu_um(margin)} um inside the #{side} cell edge (at least #{dbu_um(edge)} um)")
      end
    end
  end
end

begin
  # parameters
  polder_fail("no input GDS (give -rd input=FILE.gds)") if $input.nil? || $input.empty?
  polder_fail("input #{$input} is missing") unless File.file?($input)
  @template_path = $template || File.join(File.dirname(File.expand_path(__FILE__)), "..", "spec", "template.json")
  polder_fail("template #{@template_path} is missing") unless File.readable?(@template_path)
  @selected = $rules ? $rules.split(",").map(&:strip).reject(&:empty?) : nil
  if @selected
    unknown = @selected.reject { |name| @rules.any? { |rule| rule == name || rule.start_with?(name + ".") } }
    polder_fail("unknown rules #{unknown.join(', ')}") unless unknown.empty?
  end
  if $report && !$report.empty? && File.exist?($report)
    File.delete($report)
  end

  begin
    @template = JSON.parse(File.read(@template_path))
  rescue JSON::ParserError => error
    polder_fail("template #{@template_path} is not valid JSON: #{error.message.lines.first.strip}")
  end
  polder_fail("template #{@template_path} is not a JSON object") unless @template.is_a?(Hash)

  # layout
  begin
    source($input)
  rescue => error
    polder_fail("input #{$input} is not a readable layout: #{error.message}")
  end
  @layout = source.layout
  tops = @layout.top_cells
  polder_fail("input #{$input} holds no cell") if tops.empty?
  polder_fail("input #{$input} has #{tops.size} top cells (#{tops.map(&:name).join(', ')})") if tops.size > 1
  @top = tops.first
  @dbu = @layout.dbu
  name = @top.name

  # numbers
  @site = to_dbu(template_number("site_um"), "site_um")
  @track = to_dbu(template_number("track_um"), "track_um")
  @height_tracks = template_count("height_tracks")
  @height = @height_tracks * @track
  @rail = to_dbu(template_number("rail.width_um"), "rail.width_um")
  @vbn_centre = to_dbu(template_number("vbn.center_um"), "vbn.center_um")
  @vbn_width = to_dbu(template_number("vbn.width_um"), "vbn.width_um")
  @pin_width = to_dbu(template_number("pin.width_um"), "pin.width_um")
  @pin_length = to_dbu(template_number("pin.length_um"), "pin.length_um")
  @pin_pitch = @site * template_count("pin.pitch_sites")
  @metal3_halo = to_dbu(template_number("pin.metal3_halo_um"), "pin.metal3_halo_um")
  @nwell_edge = to_dbu(template_number("edge.nwell_um"), "edge.nwell_um")
  @psd_edge = to_dbu(template_number("edge.psd_um"), "edge.psd_um")
  @contact_pitch = to_dbu(template_number("ring.contact_pitch_um"), "ring.contact_pitch_um")
  @nplus_space = to_dbu(template_number("hardening.nplus_space_um"), "hardening.nplus_space_um")
  @storage_distance = to_dbu(template_number("hardening.storage_distance_um"), "hardening.storage_distance_um")
  # the ring width limit is the kit's own Act.a, so it is read from the kit's rule values
  @activ_width = (kit_rule("Act_a") / @dbu).round
  cells = template_value("cells")
  polder_fail("template cells is not an object") unless cells.is_a?(Hash)
  entry = cells[name].is_a?(Hash) ? cells[name] : {}

  # modes
  @guard = $guard || entry["guard"]
  polder_fail("no guard mode for #{name} (give -rd guard=full|none or list the cell in the template)") if @guard.nil?
  polder_fail("guard #{@guard} is neither full nor none") unless %w(full none).include?(@guard)
  if entry["guard"] && entry["guard"] != @guard
    polder_fail("guard #{@guard} given, but the template records guard #{entry['guard']} for #{name}")
  end
  @vbn_mode = $vbn || entry["vbn"] || "track"
  polder_fail("vbn #{@vbn_mode} is neither track nor none") unless %w(track none).include?(@vbn_mode)
  storage = $storage || entry["storage"] || "s,s_n"
  storage = (storage.is_a?(Array) ? storage : storage.to_s.split(",")).map { |label| label.to_s.strip }
  polder_fail("storage needs two label names, not #{storage.inspect}") unless storage.size == 2 && storage.none?(&:empty?)

  @rdb = RBA::ReportDatabase.new(@deck)
  @rdb.description = "polder hardening rules on #{name}"
  @rdb.original_file = File.expand_path($input)
  @rdb.top_cell_name = name
  @rdb_cell = @rdb.create_cell(name)
  @categories = {}
  @markers = Hash.new(0)
  @notes = {}
  errors = {}

  # layers
  activ = input(1, 0)
  gatpoly = input(5, 0)
  @cont = input(6, 0)
  nsd_block = input(7, 21)
  @metal1 = input(8, 0)
  @metal2 = input(10, 0)
  @metal2_pin = input(10, 2)
  @metal3 = input(30, 0)
  @psd = input(14, 0)
  via1 = input(19, 0)
  @nwell = input(31, 0)
  polyres = input(128, 0)
  @contacts = @cont.data.merged

  # derived layers
  @nactiv = activ - @psd - nsd_block
  pactiv = activ & @psd
  gate = (gatpoly & activ) - polyres
  ngate = gate - @psd
  pgate = gate & @psd
  ptap = pactiv - @nwell - gatpoly
  ntap = (@nactiv & @nwell) - gatpoly
  @nsd = @nactiv - gatpoly
  psd_diffusion = pactiv - gatpoly
  poly = gatpoly - polyres

  puts "#{@deck}: #{name} from #{$input}, guard #{@guard}, vbn #{@vbn_mode}"

  # ring.nmos and ring.pmos
  if run?("ring.nmos") || run?("ring.pmos")
    [["ring.nmos", ptap, ngate, "ptap", "NMOS"], ["ring.pmos", ntap, pgate, "ntap", "PMOS"]].each do |rule, taps, gates, tap_name, gate_name|
      next unless run?(rule)
      begin
        ring_rule(rule, taps.data.merged, gates.data.merged, tap_name, gate_name)
      rescue => error
        errors[rule] = error.message
      end
    end
  end

  # nets for nplus.space and storage.distance
  if run?("nplus.space") || run?("storage.distance")
    begin
      connect(@nsd, @cont)
      connect(psd_diffusion, @cont)
      connect(poly, @cont)
      connect(@cont, @metal1)
      connect(@metal1, via1)
      connect(via1, @metal2)
      @l2n = l2n_data
      @circuit = @l2n.netlist.circuit_by_name(name) || @l2n.netlist.each_circuit_top_down.first
      raise "no circuit extracted" if @circuit.nil?
      @names = label_names
      @pieces = nplus_pieces
    rescue => error
      %w(nplus.space storage.distance).each { |rule| errors[rule] = "nets could not be formed: #{error.message}" }
    end
  end

  # nplus.space
  if run?("nplus.space") && !errors["nplus.space"]
    begin
      closest = nil
      @pieces.each_with_index do |(polygon_a, net_a, island_a), a|
        @pieces.each_with_index do |(polygon_b, net_b, island_b), b|
          next if b <= a || net_a == net_b || island_a == island_b
          next if closest && box_gap(polygon_a.bbox, polygon_b.bbox) >= [closest, @nplus_space].max
          distance, edge_a, edge_b = polygon_distance(polygon_a, polygon_b)
          closest = distance if closest.nil? || distance < closest
          next if distance >= @nplus_space - 1e-6
          mark("nplus.space", RBA::EdgePair.new(edge_a, edge_b),
               "n+ of #{net_name(net_a)} and #{net_name(net_b)} #{dbu_um(distance)} um apart (limit #{dbu_um(@nplus_space)} um)")
        end
      end
      nets = @pieces.map { |piece| piece[1] }.uniq.size
      note("nplus.space", "#{@pieces.size} n+ pieces on #{nets} nets, closest on different nets " +
           (closest ? "#{dbu_um(closest)} um" : "none"))
    rescue => error
      errors["nplus.space"] = error.message
    end
  end

  # storage.distance
  if run?("storage.distance") && !errors["storage.distance"]
    begin
      labels = top_labels
      nets = storage.map do |label|
        found = labels.select { |text, _, _| text == label }
        found.map { |_, point, metal| [point, @l2n.probe_net(metal == 1 ? @metal1.data : @metal2.data, point)] }
      end
      if nets.all?(&:empty?)
        note("storage.distance", "no #{storage.join(' or ')} label, so no storage nodes")
      else
        storage.each_with_index do |label, k|
          raise "storage node #{label} has no label, while #{storage[1 - k]} has" if nets[k].empty?
          nets[k].each do |point, net|
            raise "label #{label} at #{at(point)} is on no Metal1 or Metal2" if net.nil?
          end
        end
        ids = nets.map { |found| found.map { |_, net| net.cluster_id }.uniq }
        raise "labels #{storage.join(' and ')} name one net" unless (ids[0] & ids[1]).empty?
        sides = ids.map { |set| @pieces.select { |_, net, _| set.include?(net) } }
        storage.each_with_index do |label, k|
          raise "storage node #{label} has no n+ diffusion" if sides[k].empty?
        end
        best = nil
        sides[0].each do |polygon_a, _, _|
          sides[1].each do |polygon_b, _, _|
            found = polygon_distance(polygon_a, polygon_b)
            best = found if best.nil? || found[0] < best[0]
          end
        end
        distance, edge_a, edge_b = best
        note("storage.distance", "#{storage[0]} to #{storage[1]} #{dbu_um(distance)} um, limit #{dbu_um(@storage_distance)} um")
        if distance < @storage_distance - 1e-6
          mark("storage.distance", RBA::EdgePair.new(edge_a, edge_b),
               "n+ of storage nodes #{storage.join(' and ')} #{dbu_um(distance)} um apart (limit #{dbu_um(@storage_distance)} um)")
        end
      end
    rescue => error
      errors["storage.distance"] = error.message
    end
  end

  # template.*
  if @rules.any? { |rule| rule.start_with?("template.") && run?(rule) }
    begin
      template_rules
    rescue => error
      @rules.each { |rule| errors[rule] ||= error.message if rule.start_with?("template.") }
    end
  end

  # verdict
  failed = []
  @rules.each do |rule|
    unless run?(rule)
      puts "#{rule}: not run"
      next
    end
    if errors[rule]
      puts "#{rule}: could not run: #{errors[rule]}"
      failed << "#{rule} could not run"
      next
    end
    count = @markers[rule]
    detail = @notes[rule] ? " (#{@notes[rule]})" : ""
    markers = count == 1 ? "1 marker" : "#{count} markers"
    if @guard == "none" && rule.start_with?("ring.")
      puts "#{rule}: #{markers}, negative control#{detail}"
    else
      puts "#{rule}: #{markers}#{detail}"
      failed << "#{rule} (#{count})" if count > 0
    end
  end

  # on a cell without rings the ring rules must see what is missing
  ring_rules = %w(ring.nmos ring.pmos).select { |rule| run?(rule) }
  if @guard == "none" && !ring_rules.empty? && ring_rules.none? { |rule| errors[rule] }
    if ring_rules.sum { |rule| @markers[rule] } == 0
      puts "negative control: the ring rules reported no marker on a cell drawn without rings"
      failed << "negative control saw no marker"
    end
  end

  @rdb.save($report) if $report && !$report.empty?
  polder_fail("#{name}: #{failed.join(', ')}") unless failed.empty?
  puts "#{@deck} PASS: #{name}"
rescue => error
  polder_fail(error.message)
end
