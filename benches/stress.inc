* SAMPLER DEVICE STRESS
* Set stress_sampler to the instance path and stress_in, stress_top, stress_track and
* stress_vdd to the nodes on its ports before including this; its vss must be ground.
* stress_v is the largest voltage between gate, source and drain of any device and
* stress_bulk_v the largest over all six pairs with the bulk. stress_device and
* stress_bulk_device are the worst rows of the table, stress_pair and stress_bulk_pair
* the worst pair in the order gs, gd, ds, gb, sb, db. A node that was not saved leaves
* both figures undefined.
* The switch's gate to bulk is counted at all times and needs no exemption while its
* channel is on: the bulk is the bottom plate, so that pair is also XMIN's gate to drain.

* DEVICE TABLE
* name, drain, gate, source, bulk
set stress_table = ( xmn1 track_n track vss vss xmp1 track_n track vdd vdd )
set stress_table = ( $stress_table xmn2 track_d track_n vss vss xmp2 track_d track_n vdd vdd )
set stress_table = ( $stress_table xmn3 set_n track_d vss vss xmp3 set_n track_d vdd vdd )
set stress_table = ( $stress_table xmn5 delay set_n vss vss xmp5 delay set_n vdd vdd )
set stress_table = ( $stress_table xmn6 charge delay vss vss xmp6 charge delay vdd vdd )
set stress_table = ( $stress_table xmn4 release charge vss vss xmp4 release charge vdd vdd )
set stress_table = ( $stress_table xms top gate vin boost_bottom xmin boost_bottom gate vin boost_bottom )
set stress_table = ( $stress_table xmq boost_bottom charge vss vss xmpc boost_top gate vdd boost_top )
set stress_table = ( $stress_table xmpa latch latch_n boost_top boost_top xmna latch latch_n boost_bottom boost_bottom )
set stress_table = ( $stress_table xmpb latch_n latch boost_top boost_top xmnb latch_n latch boost_bottom boost_bottom )
set stress_table = ( $stress_table xmpg gate latch_n boost_top boost_top xmng gate latch_n boost_bottom boost_bottom )
set stress_table = ( $stress_table xmf latch vdd release boost_bottom xmps set set_n vdd vdd )
set stress_table = ( $stress_table xmpt latch gate set boost_top )
set stress_nodes = ( track_n track_d set_n delay charge release gate boost_top boost_bottom latch latch_n set )

* NODE VOLTAGES
* Vectors left by an earlier call are deleted first, so that a missing node cannot
* leave an old value behind.
foreach node vin top track vdd vss $stress_nodes
  let node_{$node} = 0
  unlet node_{$node}
end
let stress_v = 0
let stress_bulk_v = 0
let stress_found = 0
let stress_device = 0
let stress_pair = 0
let stress_bulk_device = 0
let stress_bulk_pair = 0
unlet stress_v stress_bulk_v stress_found stress_device stress_pair stress_bulk_device stress_bulk_pair
let node_vin = v($stress_in)
let node_top = v($stress_top)
let node_track = v($stress_track)
let node_vdd = v($stress_vdd)
let node_vss = 0*node_vdd
foreach node $stress_nodes
  let node_{$node} = v({$stress_sampler}.{$node})
end

* WORST PAIR
* Index vectors carry no underscore, since ngspice ends a $& name at one.
let stress_gsd = -1
let stress_all = -1
let row = 0
let entry = 1
while entry < $#stress_table
  let column = entry + 1
  set stress_drain = $stress_table[$&column]
  let column = entry + 2
  set stress_gate = $stress_table[$&column]
  let column = entry + 3
  set stress_source = $stress_table[$&column]
  let column = entry + 4
  set stress_bulk = $stress_table[$&column]
  let row = row + 1
  let terminal_d = node_{$stress_drain}
  let terminal_g = node_{$stress_gate}
  let terminal_s = node_{$stress_source}
  let terminal_b = node_{$stress_bulk}
  let pair = vector(6)
  let pair[0] = vecmax(abs(terminal_g - terminal_s))
  let pair[1] = vecmax(abs(terminal_g - terminal_d))
  let pair[2] = vecmax(abs(terminal_d - terminal_s))
  let pair[3] = vecmax(abs(terminal_g - terminal_b))
  let pair[4] = vecmax(abs(terminal_s - terminal_b))
  let pair[5] = vecmax(abs(terminal_d - terminal_b))
  let code = 0
  while code < 6
    if pair[code] > stress_all
      let stress_all = pair[code]
      let stress_bulk_device = row
      let stress_bulk_pair = code + 1
    end
    if code < 3
      if pair[code] > stress_gsd
        let stress_gsd = pair[code]
        let stress_device = row
        let stress_pair = code + 1
      end
    end
    let code = code + 1
  end
  let entry = entry + 5
end

* RESULTS
* The product fails, and so leaves both figures undefined, when any node is missing.
let stress_found = length(node_vin)*length(node_top)*length(node_track)*length(node_vdd)
+ *length(node_track_n)*length(node_track_d)*length(node_set_n)*length(node_delay)
+ *length(node_charge)*length(node_release)*length(node_gate)*length(node_boost_top)
+ *length(node_boost_bottom)*length(node_latch)*length(node_latch_n)*length(node_set)
let stress_v = stress_gsd + 0*stress_found
let stress_bulk_v = stress_all + 0*stress_found
foreach node vin top track vdd vss $stress_nodes
  unlet node_{$node}
end
unlet terminal_d terminal_g terminal_s terminal_b pair stress_found
