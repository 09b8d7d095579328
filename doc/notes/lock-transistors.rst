Whole loop on transistors at typical
====================================

`make lock-transistors` runs the cycles deck (every block on transistors,
the extracted div2q, the logic's outputs tied as in lock at band 5) on
past the ten cycles of the cycles bench, from a 50 ps phase step, and
prints the phase error at each reference edge.

1. Lock point of the whole deck
-------------------------------

The first run started at the lock point of the VCO bench's tuning curve
(vtune 0.4731 V at tt). On the whole deck the VCO runs at 6.3855 GHz
there, 0.23% slow, because the dividers and converters load the tank.
The loop fitted at tt predicts that such an offset holds the error above
5 ps for several hundred cycles, so that run was stopped. A start-up run
with the pump off now measures the VCO on the whole deck, and vtune is
preset by the offset over Kvco (0.5074 V at tt).

2. Log check on the deck title
------------------------------

The run of 5bdec6f finished its 241.5 ns in 65 minutes, but the bench
reported an ngspice failure and printed no figure. Its fault search
matched the word "error" in the deck title, which ngspice echoes as
"Circuit: ...". The title now reads "phase step", and the search skips
the echoed title line. The figures of that run were measured again from
its record with `benches/loop.py transistors-again`, which reads the
finished run's notes, log and waveforms and runs no simulation.

3. Result and open causes
-------------------------

The error rose from 51.7 ps to 63.2 ps over seven cycles and fell to
16.4 ps after 87 cycles, with no lost or extra feedback edge. It was
still falling by about 0.1 ps a cycle, so the run ended before the loop
had settled within 5 ps. Two effects were seen in the record.

- Enabling the pump stepped vctrl from 0.508 V to about 0.465 V within
  one reference period, and vtune followed to 0.48 V, so the VCO slowed
  just as the phase step was to be corrected. The charge that the pump's
  internal nodes share with vctrl at enable was not measured. The loop's
  zero pulls such a step back with a time constant of about 90 cycles.
- The error was levelling off near 15 ps, and vtune sat 11 mV above vctrl
  at the reference edges. A standing error of 15 ps asks the pump for
  about 1 uA of net current, which a DC current between the filter and
  the VCO's tuning input would need. The behavioural settling run has no
  such current. Whether it is real or an artefact of sampling at the
  reference edges is not checked yet.

The run length is now 220 cycles, about three hours on one thread, to
show where the error settles. The same enable step sits in the cycles
bench, whose ten cycles start at pump enable, and may bear on lock_sign
at ss_hot.
