Comparator delay read at start-up
=================================

Once the comparator carried its input swap, the comparator bench at ss_cold printed a delay
of -343 ns while every decision was right.

Cause
   The delay was taken to the first rise of q. The SR latch now settles high in the first
   nanoseconds of the transient, before any strobe, so that rise was read in place of the
   decision after the second strobe.

Fix
   q is searched from 300 ns on, after the first decision. The bench then gives 0.76 ns at
   ss_cold and 0.46 ns at ff_hot with no decision errors, with swap low and high
   (``signoff sim signoff/consharm.toml comp --corner C``, schematic).
