.subckt tolsar_bias pd pdshare ibias ishare vref vdd vss

* POWER-DOWN, VREF DOMAIN
* The bias runs while either channel is up, so it stops only when pd and
* pdshare are both high.
xnandp1 pdb pd vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives static gates
xnandp2 pdb pdshare vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives static gates
xnandn1 pdb pd stack vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair, twice as wide
xnandn2 stack pdshare vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair, twice as wide
xdownp down pdb vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives static gates
xdownn down pdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives static gates

* BETA MULTIPLIER, VREF DOMAIN
xdiode vbn vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ near weak inversion
xwide vbp vbn degeneration vss sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 8 times the diode, drawn as 8 of its fingers
xresistor degeneration bottom vss rppd w=0.5u l=60u b=0 $ 31 kohm, about 3 uA at tt with matched fingers
xenable bottom pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ on-resistance 1% of the resistor
xmirror vbn vbp vref vref sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal branch currents
xreference vbp vbp vref vref sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.65 V at 3 uA

* OUTPUT LEGS
* Each channel takes its reference current as a current, not as a gate voltage,
* so that one channel's kicks and power-down stay on its own side.
xleg ibias vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the diode
xlegshare ishare vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the diode, for the second channel

* START-UP
* The pull-up is the only static current of the start-up, about 0.8 uA.
xpullup kick down vref vref sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, about 0.8 uA, and short, so that its channel charge pulls the kick node little below ground
xsense kick vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the kick node
xstart vbp kick vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls vbp down until the reference runs

* OFF STATE
* With both channels down the resistor branch is opened as well, because the
* wide device alone leaks about 1 uA at 125 C. The open branch is held at vref
* rather than vss, so the wide device has no voltage across it.
xoffp vbp pdb vref vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reference off
xoffn vbn down vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror gate and legs off
xoffkick kick down vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ start-up off
xtie bottom pdb vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the open branch
.ends tolsar_bias
