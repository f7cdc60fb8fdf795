LO filter poles move with the code
==================================

The plan asks for R2 at least 5 times the attenuator's output resistance at every code, so
that neither pole moves more than 20 % with the code. The first cut misses both rules.
R2 was about 1.1 times the output resistance at code 0 (about 2 times for the attenuator
alone), and a linear model of the filter put the pole movement over the code near 66 %.
R2 has since gone from 2.58 to about 1.1 kohm to carry the larger gate load
(doc/notes/gate-load.rst), so the rule is missed by more.

Cause
   The gate load (quad gates and detector followers, about 1.3 pF a side) and the 8 to
   15 MHz gate high-pass fix Cc near 1.8 pF. Cc in series with the gate load then puts at
   least 0.6 pF on the pole 2 node, so R2 plus the attenuator's output resistance must stay
   below about 2.5 kohm for a 120 MHz pole. An attenuator that low in impedance loads pole 1
   or loses too much signal. A search over the linear model found no sizing that meets both
   rules together with 100 mVpp at code 16, 10 dB of range and 2.5 mW of phase power.

Effect
   LO HD7 at the gates depends on the code by about 3 dB. It stays within -45 dBc at every
   code and corner. The worst is -45.7 dBc at ff_hot, code 31
   (``signoff sim signoff/consharm.toml lohd --corner ff_hot``).

Status
   Open. Lower poles, or a smaller gate load, would restore the rule. The reference tap's
   poles must move with them.
