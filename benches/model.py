#!/usr/bin/env python3
"""Real-number model of tundra-rx, fitted to the transistors of this corner."""

import math
import os
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from fit import (FitError, bandwidth_hz, density_noise_rms, eye_opening_pct, fit_compression, fit_noise,  # noqa: E402
                 fit_response, prbs7, read_table, record_noise_rms, write_parameters)

BLOCKS = """* block runs for the model fit
.include {header}
.include {netlist}
.include {root}/benches/lib/fixture.spice
.include {root}/netlist/tundra_rx.spice

* supply and reference
vsupply source 0 {{vdd}}
rsupply source vdd 1
xreference vdd iref reference

* photodiode and package
ipd vdd junction dc 0 ac 1
xpd vdd anode junction photodiode
xpackage anode in 0 package

* receiver in normal mode, next stage as load
vtest test_en 0 0
vstrobe cmp_strobe 0 0
vcode code 0 0
xrx in out iref code code code code test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p

.control
set num_threads=1

* input-referred noise density
* A save list leaves .noise with no data, so noise runs first.
noise v(out) ipd dec 20 1meg 2g 0
setplot noise1
wrdata transistor_noise.dat inoise_spectrum onoise_spectrum
save v(out)

* transimpedance against frequency
ac dec 40 1meg 5g
wrdata transistor_ac.dat v(out)

* dc transfer into compression
dc ipd 0 {dc_stop} {dc_step}
wrdata transistor_dc.dat v(out)
.endc
.end
"""

SWEEP_STOP = "1m"
SWEEP_STEP = "10u"
EYE_AMPLITUDE_A = 10e-6
NOISE_BAND_HZ = (1e6, 350e6)
RECORD_SAMPLE_S = 10e-12


# run a program in the run's folder, failing on a non-zero exit
def run(command, folder, log_name):
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FitError(f"{command[0]} exited with {result.returncode}; see {log_name}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    binary = os.path.join(ROOT, "build", "model", "obj", "model_bench")
    if not os.access(binary, os.X_OK):
        raise FitError(f"no model binary at {binary}; run make model")
    seed = os.environ.get("SIGNOFF_SEED", "1")

    # simulate the blocks at this corner
    print("model: running the transistor-level ac, noise and dc runs", flush=True)
    with open(os.path.join(folder, "blocks.sp"), "w") as handle:
        handle.write(BLOCKS.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                   root=ROOT, dc_stop=SWEEP_STOP, dc_step=SWEEP_STEP))
    run(["ngspice", "-b", "blocks.sp"], folder, "blocks.log")

    # fit the parameters
    print("model: fitting", flush=True)
    ac = read_table(os.path.join(folder, "transistor_ac.dat"), 3)
    noise = read_table(os.path.join(folder, "transistor_noise.dat"), 4)
    dc = read_table(os.path.join(folder, "transistor_dc.dat"), 2)
    response = fit_response(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])
    density = fit_noise(noise[:, 0], noise[:, 1])
    compression = fit_compression(dc[:, 0], dc[:, 1], response["zt_ohm"])
    parameters = {
        "zt_ohm": response["zt_ohm"],
        "v_dark": compression["v_dark"],
        "f0_hz": response["f0_hz"],
        "q": response["q"],
        "expansion": compression["expansion"],
        "v_swing": compression["v_swing"],
        "knee": compression["knee"],
        "noise_white": density["noise_white"],
        "noise_f2": density["noise_f2"],
    }
    arguments = write_parameters(os.path.join(folder, "model_parameters.txt"), parameters)
    print(f"model: zt {response['zt_ohm']:.1f} Ohm, f0 {response['f0_hz'] / 1e6:.1f} MHz, q {response['q']:.3f}, "
          f"fit within {response['residual_db']:.3f} dB", flush=True)
    print(f"model: expansion {compression['expansion']:.4f}/V, swing {compression['v_swing']:.3f} V, knee {compression['knee']:.1f}, "
          f"fit within {compression['residual_mv']:.1f} mV", flush=True)
    print(f"model: noise {math.sqrt(density['noise_white']) * 1e12:.2f} pA/rtHz white, "
          f"fit within {density['residual_pct']:.1f}%", flush=True)

    # sweep the model without noise
    print("model: sine sweep of the model", flush=True)
    quiet = [argument for argument in arguments if not argument.startswith("+noise")]
    run([binary, "+ac", "+out=model_ac.dat", "+noise_white=0", "+noise_f2=0"] + quiet, folder, "model_ac.log")
    sweep = read_table(os.path.join(folder, "model_ac.dat"), 3)
    model_bandwidth = bandwidth_hz(sweep[:, 0], numpy.hypot(sweep[:, 1], sweep[:, 2]))

    # send PRBS7 through the model with noise
    print("model: PRBS7 eye of the model", flush=True)
    run([binary, "+eye", "+out=model_eye.dat", f"+seed={seed}"] + arguments, folder, "model_eye.log")
    eye = read_table(os.path.join(folder, "model_eye.dat"), 3)
    bits = prbs7(int(eye[:, 0].max()) + 1)
    eye_pct = eye_opening_pct(eye[:, 0], eye[:, 1], eye[:, 2], bits, response["zt_ohm"] * EYE_AMPLITUDE_A)

    # record the model's dark noise
    print("model: dark noise record of the model", flush=True)
    run([binary, "+noise", "+out=model_noise.dat", f"+seed={seed}"] + arguments, folder, "model_noise.log")
    record = read_table(os.path.join(folder, "model_noise.dat"), 1)
    model_noise = record_noise_rms(record[:, 0], RECORD_SAMPLE_S, response["zt_ohm"], *NOISE_BAND_HZ)
    transistor_noise = density_noise_rms(noise[:, 2], noise[:, 3], *NOISE_BAND_HZ) / response["zt_ohm"]

    # print the figures
    transistor_bandwidth = response["bandwidth_hz"]
    print(f"bw_transistor_mhz = {transistor_bandwidth / 1e6:.2f}")
    print(f"bw_model_mhz = {model_bandwidth / 1e6:.2f}")
    print(f"bw_err_pct = {100 * abs(model_bandwidth / transistor_bandwidth - 1):.2f}")
    print(f"eye_pct = {eye_pct:.2f}")
    print(f"noise_transistor_na = {transistor_noise * 1e9:.2f}")
    print(f"noise_model_na = {model_noise * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
