channel A's decision and offset at 0.1 V common mode beside a second comparator on its bias
.include ../ip/tolsar_comparator.spice

* Channel A is the core, and channel B a second comparator whose leg current is
* the core's ishare and whose pd is the core's pdshare. B is idle in reset,
* clocked every 8 ns with 3 mV on its inputs, or powered down.
* Only B's subcircuit is read here. In a schematic run the core's netlist defines
* it first, and ngspice ignores this copy with a warning. In an extracted run the
* core is flat and this copy is the only one.

.param vcm=0.1 vid=1m vid_share=3m clocked=0 phase=0 down=0
.param edge=9n skew=0.3n

* SUPPLIES
vdd vdd 0 {vdd}
vreference vreference 0 {vref}
rreference vreference vref 10
vss vss 0 0
vpd pd 0 0
vpdshare pdshare 0 {down * vdd}

* CLOCKS
* Clocked, B decides once before A's edge, and then its rising edge (phase 0) or
* its falling edge (phase 1) comes 0.3 ns after A's, while A integrates.
vclk clk 0 pulse(0 {vdd} {edge} 200p 200p 20n 60n)
vclkshare clkshare 0 pulse(0 {clocked * vdd} {edge + skew - 8n + phase * 4n} 200p 200p 3.8n 8n)

* CHANNEL A INPUT THROUGH THE ARRAY
vcommon common 0 {vcm}
vdiff diff 0 {vid}
einp drivep common diff 0 0.5
einn driven common diff 0 -0.5
rinp drivep inp 200
rinn driven inn 200
xarrayp inp vss cap_cmim w=58.3u l=58.3u
xarrayn inn vss cap_cmim w=58.3u l=58.3u
xload_p outp 0 cparasitic c=20f
xload_n outn 0 cparasitic c=20f

* CHANNEL B INPUT THROUGH THE ARRAY
vdiffshare diffshare 0 {vid_share}
einpshare driveshare_p common diffshare 0 0.5
einnshare driveshare_n common diffshare 0 -0.5
rinpshare driveshare_p inshare_p 200
rinnshare driveshare_n inshare_n 200
xarraypshare inshare_p vss cap_cmim w=58.3u l=58.3u
xarraynshare inshare_n vss cap_cmim w=58.3u l=58.3u
xloadshare_p outshare_p 0 cparasitic c=20f
xloadshare_n outshare_n 0 cparasitic c=20f

xcore inp inn clk outp outn pd pdshare ishare vref vdd vss tolsar_core
xshare inshare_p inshare_n clkshare outshare_p outshare_n pdshare ishare vref vdd vss tolsar_comparator

.control
.include share_measure.inc
.endc
.end
