Reference moved with the MIM corner and the followers
=====================================================

With the capacitive tap the reference at rp/rn was 93.0 mVpp at tt, 97.6 at ss_cold and 87.3
at ff_hot (``make detref``), 1.050 and 0.938 of tt where the supply alone gives 0.95 and
1.05. A chain run at ff, 1.71 V, 85 C calibrated the gates to 84.2 mVpp, below the
specification's 85 mVpp.

Cause
   The kit's MIM model widens every side by sw_cap_mim_dw, which is 0.15 um and moves by
   0.095 um at the cap corners. That moves a 2 um tap unit by about 9 % and the 48 um load
   plate by less than 1 %, so the tap ratio followed the cap corner. The D2 followers' gate
   capacitance (about 1.45 pF, a quarter of the node) follows the bias current and the
   process, and moves the reference by about 5 % the other way at ss_cold and ff_hot.

Fix
   The tap units are 2.83 um squares and the MIM load is 32 strips of 1.4 um by 100.5 um a
   side (10 pF), so the followers are about an eighth of the node. A strip that narrow has
   nearly the edge share of a tap unit, so the ratio holds over the cap corners. Rb is
   shortened to keep the node's high-pass time constant equal to the gates'. The three
   dummy units on each even phase grow with the tap units.

   A dummy MOS load giving rp/rn the gate node's MOS share (two quad-sized nfet_01v8 a side,
   with the MIM load cut by the same 1.15 pF) was simulated on a copy of the project before
   this fix. With the detector balance of the loband bench it put the balance amplitude at
   ff, 1.71 V, 85 C at 0.866 of tt and at ss, 1.89 V, -40 C at 1.090, against 0.895 and 1.061
   with the strips alone, so it was not kept. A larger MOS share moves the reference further,
   because the followers' capacitance varies more than the MIM's.

Effect
   The reference is 0.969 of tt at ss_cold and 1.024 at ff_hot, and 0.926 and 1.071 at the
   two supply crossings. The chain calibrates to between 95.6 and 110.6 mVpp over the three
   corners and the two supply crossings, which are rows of their own (lo_amp_ff_low_supply
   and lo_amp_ss_high_supply).

   The larger node halves the reset kick on rp against gp. ``make detkick`` gives pk - ref
   at the strobe 0.078 mV apart with det_rst toggling and held, 0.44 of a code step, where
   the plan allows a tenth. It is a fixed offset of about 1 % in amplitude and is part of
   every calibrated figure of the chain.

   The phase inputs carry twice the tap capacitance. The phase power in the chain at tt is
   still 2.32 mW, because the interpolator's resistors take nearly all of it.
