#!/usr/bin/env python3
"""Loop gain of the wide-range gain loop with a Tian probe at the input sink's gate."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop import probe_gain, run_deck, write_probed  # noqa: E402
from measure import MeasureError, loop_margin  # noqa: E402

# dc photocurrents at which the loop is opened, and their figure suffixes
LEVELS = [("150u", "150u"), ("500u", "500u"), ("2m", "2m")]

BENCH = """* gain loop probe
.include {header}
.include {netlist}
.include {root}/benches/lib/fixture.spice
.include {root}/netlist/tundra_rx.spice

* supply and reference
vsupply source 0 {{vdd}}
rsupply source vdd 1
xreference vdd iref reference

* receiver in normal mode under dc light
ipd vdd junction dc 0
xpd vdd anode junction photodiode
xpackage anode in 0 package
vnormal normal 0 0
xrx in out iref normal normal normal normal normal normal above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p

.control
set num_threads=1
{runs}
.endc
.end
"""

# The loop's crossover sits near 1 MHz, and the probe must see its dc gain too.
RUN = """
* open the loop at {level}
alter ipd dc = {level}
alter @v.xrx.xcore.vloop[acmag]=1
ac dec 20 1k 1g
wrdata gain_{suffix}_voltage.dat v(xrx.xcore.vgl_loop) v(xrx.vgl)
alter @v.xrx.xcore.vloop[acmag]=0
alter @i.xrx.xcore.iloop[acmag]=1
ac dec 20 1k 1g
wrdata gain_{suffix}_current.dat i(v.xrx.xcore.vloop)
alter @i.xrx.xcore.iloop[acmag]=0
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    # write the probed netlist
    print("gainloop: inserting the probe at the sink's gate", flush=True)
    probed = write_probed(folder, [("tia_core", "vgl")])

    # run two ac sweeps at each light level
    runs = "".join(RUN.format(level=level, suffix=suffix) for level, suffix in LEVELS)
    run_deck(folder, "gainloop", BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=probed, root=root, runs=runs))

    # judge the loop at each level
    # The time constant of a loop whose gain falls at 20 dB a decade is
    # 1/(2 pi f) at its unity crossing. Near its threshold the sink is still
    # off, and a loop gain below 1 at the lowest frequency is printed as that:
    # the loop has not closed at this level, so it has no crossover.
    for level, suffix in LEVELS:
        frequency, gain = probe_gain(folder, f"gain_{suffix}")
        a0 = abs(gain[0])
        if a0 <= 1 and gain[0].real > 0:
            print(f"a0_{suffix} = {a0:.3f}")
            print(f"gainloop: the loop is not closed at {level}: its gain is {a0:.3f} at {frequency[0]:.0f} Hz")
            continue
        margin = loop_margin(frequency, gain)
        print(f"a0_{suffix} = {margin['a0']:.1f}")
        print(f"crossover_khz_{suffix} = {margin['crossover_hz'] / 1e3:.1f}")
        print(f"pm_deg_{suffix} = {margin['pm_deg']:.2f}")
        print(f"tau_us_{suffix} = {1e6 / (2 * math.pi * margin['crossover_hz']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"gainloop: {error}", file=sys.stderr)
        sys.exit(1)
