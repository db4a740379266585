.subckt tolsar_bias pd vbp vref vdd vss

* BETA MULTIPLIER, VREF DOMAIN
xdiode vbn vbn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ near weak inversion
xwide vbp vbn degeneration vss sg13_lv_nmos w=32u l=1u ng=8 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 8 times the diode, drawn as 8 of its fingers
xresistor degeneration bottom vss rppd w=0.5u l=60u b=0 $ 31 kohm, about 3 uA at tt with matched fingers
xenable bottom pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ on-resistance 1% of the resistor
xmirror vbn vbp vref vref sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal branch currents
xreference vbp vbp vref vref sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail length, 0.65 V at 3 uA

* START-UP
* The pull-up is the only static current of the start-up, about 0.4 uA.
xpullup kick pd vref vref sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, about 0.4 uA, and short enough that its channel charge pulls the kick node only 0.2 V below ground
xsense kick vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the kick node
xstart vbp kick vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls vbp down until the reference runs

* POWER-DOWN
* With pd high the resistor branch is opened as well, because the wide device
* alone leaks about 1 uA at 125 C.
* The open branch is held at vref rather than vss, so the wide device has no
* voltage across it and its leakage stays cut.
xpdinvp pdb pd vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives static gates
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives static gates
xoffp vbp pdb vref vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tail and reference off
xoffn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror gate off
xoffkick kick pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ start-up off
xtie bottom pdb vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the open branch
.ends tolsar_bias
