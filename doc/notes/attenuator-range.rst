Attenuator range too small
==========================

The first attenuator had five binary shunt legs and 8.1 dB of range at ss_cold (8.5 dB at
tt). ff_hot calibrated at code 30 of 31, so a supply crossing or a detector offset would
have saturated it, and at tt the lowest level was about 70 mVpp, so the hrr50 bench could
not run at 50 mVpp.

Cause
   A binary shunt's loss is 20 log(1 + n d), with d the least significant leg's share of the
   line's conductance. Its steps are largest at the low codes, and with 31 steps a first
   step of 0.5 dB allows about 9 dB at most. Five bits cannot give both the range and
   steps of at most 0.5 dB.

Fix
   chm_atten has a sixth leg of four parallel units (b5) with its switch at twice the width
   of leg 4, so d stays near 0.05 and 63 steps give 12 to 13 dB. The largest step is 0.41 dB
   (at ff_hot) and every corner is monotonic (``make atten-corners``).

   Six bits at four clocks a bit would end the search at 1.5 us, after the start of the
   chain's window B at 1.4 us. The SAR now takes three clocks a bit. The edge that reads the
   comparator also sets the next trial bit and raises det_rst, which was an idle clock
   before, so the detector still sees one clock of reset and one of tracking before each
   strobe. The search takes 19 clocks and ends at 1.25 us in the chain. The reset code is
   32.

Effect
   The larger shunt lowers the attenuator's output resistance at the high codes and raises
   pole 2, so LO HD7 at the gates rises with the code. At ff_hot it is -50.0 dBc at code 0,
   -46.2 dBc at code 32 and -45.3 dBc at code 63 (``make lohd``). With ss transistors and
   low passives it is -46.0 dBc at code 32 and -45.0 dBc at code 63 (``make crossings``),
   where the calibration lands near code 27. A still larger least significant leg would take
   the high codes past -45 dBc.

The band's upper edge is set by code 0, that is by the filter and the Cc divider into the
gate load, and not by the attenuator.
