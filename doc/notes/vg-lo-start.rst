VG pumped when the LO starts
============================

In the first chain run the phases started at 0 V. The mean of every phase then steps to
vdd/2, and the step passes through the coupling MIMs into eight AC-coupled nodes (I and Q
gates, both reference taps) and through their Rb into VG. VG rose from 1.25 to 1.52 V and
was still 1.39 V after 2 us, because the quad replica that sets it sits on a 52 kohm
resistor (about 57 kohm at VG). The quad would then run far from its square-law bias.

Cause
   VG is a high-impedance node by design (a replica on a resistor drop, no amplifier), and
   about 45 pF of coupling capacitance hangs on it through the Rb resistors.

Fix
   This is a start-up transient of the LO, not a steady-state error, because no DC current
   flows through Rb once the LO runs. The SAR's reset rule now says that rst_n must stay low
   until the LO phases are running (10 us after the supply ramp). The chain, iip3, hrr50 and
   block benches start each phase at vdd/2 for the operating point and switch from 5 ns on,
   which is the state the IP is in after the LO has run. With that start, VG stays within
   3 mV of 1.244 V over 2 us at tt.

A lower-impedance VG would shorten the wait. It is not built yet.
