Model records split by ngspice's notes
======================================

One of the 30 tt mismatch samples of ``signoff sim signoff/consharm.toml model --corner tt``
(commit 342bfb1) failed with "no valid IF bias drop", and the agreement bench at ss_cold
failed on a garbled drive record in the same way.

Cause
   The model wrote ngspice's stdout and stderr to one file. The records are echoed on stdout,
   which is buffered, while the gmin-stepping notes go straight to stderr. When a buffer
   boundary fell inside a record, a note landed in the middle of it ("ifNote: Starting
   dynamic gmin stepping ... drop 0.419"). The longer log that the drive records make moved
   a boundary onto a record.

Fix
   model/bench.py writes stderr to its own file and appends it to the log after the records,
   so an "Error" line is still read. The bad record was caught and the sample failed, so no
   figure was computed from it. The agreement bench at ss_cold passed on commit 1825ad7.
