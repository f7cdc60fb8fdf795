Transconductor headroom at ss_cold
==================================

The first cut of the bias left the pair 84 mV above its saturation edge at ss_cold
(1.71 V, -40 C), too little for the RF swing at the tail and drain nodes.

Cause
   The replica that sets VG put the pair's drain level (the quad's source) too low.

Fix
   The replica's source resistor went from 42 to 52 kohm, raising the pair's drain level by
   about 0.1 V, and the tail replica's resistor from 22 to 26 kohm. The pair keeps 116 mV and
   the tail 125 mV at ss_cold (``signoff sim signoff/consharm.toml mixer --corner ss_cold``).
