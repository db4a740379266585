Design failures
===============

Each entry is a failure met while the first circuit was built, with its cause and the
fix that the design now carries. All were seen in schematic simulations.

Sampler
-------

- **Protection device over-stressed.** The classic bootstrapped pull-down path with a
  protection NMOS put vin plus a threshold across that device at rest and up to vin plus
  vdd while switching, and the same across the PMOS between capacitor and gate. The gate
  is now driven by a small latch supplied from the boost capacitor itself, so none of its
  devices sees more than the capacitor's voltage.
- **Latch found on at the operating point.** With track low the latch could settle on,
  keeping the switch closed and the capacitor uncharged. A force-off device (XMF) now
  resets it whenever the switch has been off for a while, after power-up too.
- **Kick absorbed.** A kick capacitor into a strongly held node only lifted the whole
  floating domain, and one on the gate itself was absorbed by the gate driver. The kick
  now goes into a lightly loaded latch node with weak keepers, and the bottom-plate pull-down
  stays on during the set.
- **Cascoded pull-down.** A cascode to ground pulled the latch 0.3 to 0.5 V below the
  capacitor's bottom plate. It was removed.
- **Gate charge lifted the floating domain.** Dumping the gate charge into the floating
  bottom plate raised it by 0.47 V and put 1.46 to 1.64 V across the charge devices. A
  290 fF anchor capacitor (XCA) from the bottom plate to vss holds it.
- **Weak turn-on at ss and -40 C.** The set path lost against the latch's NMOS keeper.
  XMPS and XMPT were widened and the keeper XMNA weakened.
- **Overshoot of delay inverters.** Long-channel delay inverters overshot by 0.15 to
  0.25 V through input feedthrough. A small inverter into a 20 fF capacitor replaced them.
- **Input disturbed at the sampling edge.** The bottom-plate pull-down came too early and
  kicked vin. The charge signal now lags the gate on both edges.
- **On-resistance at ss.** The kick capacitor's share of the boost charge raised the
  on-resistance to 271 ohm. The boost capacitor grew to 24 um by 24 um (860 fF).
- **Switch width.** 8 um put about 8 fF on the top plate and 6 um gave 252 ohm at ss,
  so the switch is 7 um wide.
