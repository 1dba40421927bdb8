# Tail drain falling at each handover

In the first core the tail drain fell to 0.13 V at ss_cold during every change between the idle and run switches, into the triode region of the tail mirror. Each switch conducts the full tail current only once its gate is within about 0.2 V of vdd, so although e and eb overlap at mid-rail, for 20 to 40 ps neither switch carries the current. The fix was wider switches (run 80u, idle 60u), a wider mirror for a lower Vdsat and a 600 fF cap_cmim on the tail drain. The least tail-drain voltage printed by the tx bench is now 0.34 V at ss_cold and 0.51 V at tt.
