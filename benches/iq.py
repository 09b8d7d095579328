# ----------------------------------------------------------------------
# iq.py  I to Q phase of div2q driven by the VCO
# ----------------------------------------------------------------------
"""Command bench, one run for each mismatch sample: the VCO tuned to 6.4 GHz
at the corner drives div2q, whose outputs carry the feedback chain and the
output converters as in the IP."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_measure as measure  # noqa: E402
import drive  # noqa: E402
import waves  # noqa: E402

SETTLE = 5e-9
COUNT  = 20 / 3.2e9


def main():
    try:
        corner = drive.Corner()
        band, vtune = drive.tuning(corner)
        text = drive.deck(corner, f"iq bench, VCO band {band} at {vtune:.4f} V",
                          drive.oscillator_drive(band, vtune, corner.vdd), SETTLE + COUNT,
                          drive.TARGET_HZ, "iq.dat", drive.DIVIDER_VECTORS, feedback=False)
        wave = drive.run(corner, "iq", text, "iq.dat")
        t = wave["time"]
        hz = waves.frequency(t, measure.differential(wave, "v(tank_p)", "v(tank_n)"), 0.0, SETTLE)
        i_signal = measure.differential(wave, "v(i_p)", "v(i_n)")
        q_signal = measure.differential(wave, "v(q_p)", "v(q_n)")
        if not all(measure.divides(t, measure.differential(wave, "v(tank_p)", "v(tank_n)"), signal, SETTLE)
                   for signal in (i_signal, q_signal)):
            raise drive.DriveError("div2q does not divide the VCO")
        error = measure.iq_error_deg(t, i_signal, q_signal, SETTLE)
    except (drive.DriveError, waves.WaveError) as failure:
        print(f"iq: {failure}", file=sys.stderr)
        return 1
    print(f"iq: VCO band {band}, vtune {vtune:.4f} V, {hz / 1e9:.3f} GHz", file=sys.stderr)
    print(f"error_deg = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
