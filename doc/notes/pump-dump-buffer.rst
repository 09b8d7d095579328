Pump dump buffer drive
======================

With the dump buffer biased like the replica amplifier (20 uA a pair), a
long UP-only or DN-only pulse pulled the dump node to within 30 mV of a
rail. The idle tails then left saturation, their drains swung by 0.4 V and
kicked nbias through gate overlap, and the up current drifted by 10% while
it was being measured.

While only one side is steered to vctrl, the buffer must carry the whole
160 uA of the other side. The buffer now runs at six times the unit bias
and dump carries 1.35 pF of MIM. Dump now moves by less than 0.1 V
during the 25 ns one-sided pulses of the pump bench.
