tolsar SAR control on transistors with both comparator outputs rising 30 ps apart
.include ../build/tolsar_logic.spice
.include ../ip/tolsar_cdac.spice

* Every one of the eight decisions of one conversion raises both comparator
* outputs, the second 30 ps after the first, comp_p first on the even decisions
* and comp_n first on the odd ones. Each bit must then move exactly one plate:
* overlap_share is the largest share of vdd for which the positive plate's
* condition (dout and decided) and dac_n of one bit are high together. The code
* latched from comp_p must be 255.

* SUPPLIES
vdd vdd 0 {vdd}
vreference vreference 0 {vref}
rreference vreference vref 10

* CLOCK AND POWER-DOWN
* pd falls before the falling edge at 100 ns, so the first sample is at 250 ns.
vclk clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} 97.9n {vdd} 98.1n 0)
rpd pd_source pd 50

* COMPARATOR OUTPUTS
* Decisions every 8 ns from 262 ns, each 2 ns long with 100 ps edges.
vfirst_p first_p 0 pwl(0 0 262n 0 262.1n {vdd} 264n {vdd} 264.1n 0
+ 278n 0 278.1n {vdd} 280n {vdd} 280.1n 0 294n 0 294.1n {vdd} 296n {vdd} 296.1n 0
+ 310n 0 310.1n {vdd} 312n {vdd} 312.1n 0)
vlate_p late_p 0 pwl(0 0 270.03n 0 270.13n {vdd} 272n {vdd} 272.1n 0
+ 286.03n 0 286.13n {vdd} 288n {vdd} 288.1n 0 302.03n 0 302.13n {vdd} 304n {vdd} 304.1n 0
+ 318.03n 0 318.13n {vdd} 320n {vdd} 320.1n 0)
vfirst_n first_n 0 pwl(0 0 270n 0 270.1n {vdd} 272n {vdd} 272.1n 0
+ 286n 0 286.1n {vdd} 288n {vdd} 288.1n 0 302n 0 302.1n {vdd} 304n {vdd} 304.1n 0
+ 318n 0 318.1n {vdd} 320n {vdd} 320.1n 0)
vlate_n late_n 0 pwl(0 0 262.03n 0 262.13n {vdd} 264n {vdd} 264.1n 0
+ 278.03n 0 278.13n {vdd} 280n {vdd} 280.1n 0 294.03n 0 294.13n {vdd} 296n {vdd} 296.1n 0
+ 310.03n 0 310.13n {vdd} 312n {vdd} 312.1n 0)
bcomp_p comp_p_source 0 v = v(first_p) + v(late_p)
bcomp_n comp_n_source 0 v = v(first_n) + v(late_n)
rcomp_p comp_p_source comp_p 200
rcomp_n comp_n_source comp_n 200
xload_comp_p comp_p 0 cparasitic c=8f
xload_comp_n comp_n 0 cparasitic c=8f

* LOGIC WITH THE ARRAY AS ITS LOAD
vcommon common 0 0.6
rtop_p common top_p 200
rtop_n common top_n 200
xlogic clk pd comp_p comp_n track comp_clk decided6 decided5 decided4 decided3 decided2 decided1 decided0
+ dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd 0
+ tolsar_logic
xdac top_p top_n dout7 dout6 dout5 dout4 dout3 dout2 dout1
+ decided6 decided5 decided4 decided3 decided2 decided1 decided0
+ dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 vref 0 tolsar_cdac
xload_track track 0 cparasitic c=30f
xload_comp_clk comp_clk 0 cparasitic c=30f
xload_dout0 dout0 0 cparasitic c=20f
xload_eoc eoc 0 cparasitic c=20f

.control
save v(vdd) v(eoc) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(decided6) v(decided5) v(decided4) v(decided3) v(decided2) v(decided1) v(decided0)
+ v(dac_n6) v(dac_n5) v(dac_n4) v(dac_n3) v(dac_n2) v(dac_n1) v(dac_n0)
tran 0.1n 360n 0 2n
let supply = v(vdd)[0]

* PLATE OVERLAP
* Plate k is driven by dout(k+1) with decided(k) on the positive side and by
* dac_n(k) on the negative side. min(a, b) is (a + b - |a - b|) / 2.
let data6 = v(dout7)
let data5 = v(dout6)
let data4 = v(dout5)
let data3 = v(dout4)
let data2 = v(dout3)
let data1 = v(dout2)
let data0 = v(dout1)
let overlap = 0
foreach plate 6 5 4 3 2 1 0
  let data = data{$plate}
  let up = v(decided{$plate})
  let positive = (data + up - abs(data - up)) / 2
  let negative = v(dac_n{$plate})
  let both = (positive + negative - abs(positive - negative)) / 2
  if vecmax(both) > overlap
    let overlap = vecmax(both)
  end
end
let overlap_share = overlap / supply

* CODE
* Read 5 ns after eoc rises; no eoc, no figure.
let half = supply / 2
meas tran code_time when v(eoc)=$&half rise=1
if code_time > 0
  let code = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    meas tran level find v(dout{$bit}) at=$&code_time
    if level > half
      let code = code + weight
    end
    let weight = weight / 2
  end
  let code_error = abs(code - 255)
  echo "overlap_share = $&overlap_share"
  echo "code_error_lsb = $&code_error"
else
  echo "no eoc, so no figure"
end
.endc
.end
