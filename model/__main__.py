import subprocess
import sys

from model import ami, bench, benches, ibis
from tramline import cpu
from tramline.spice import ROOT, Corner, SimulationError


def run(corner, spent=None, views=True):
    """Block benches, model, views and eyes of one corner; the lane bench calls this too.

    spent gathers the CPU of each part by name. views=False leaves out the IBIS view and the
    benches that only it and the channel's S-parameters need; the AMI receiver is still built.
    """
    corner.workdir.mkdir(parents=True, exist_ok=True)
    measured, tables = bench.measure(corner, spent=spent, views=views)

    # views of this corner, parsed back by pyibis-ami
    with cpu.part("views and AMI build", spent):
        if views:
            text = ibis.write_ibis({"typ": tables}, f"tram_line_{corner.name}.ibs",
                                   f"model bench at {corner.name} alone (its values in the typ column)")
            (corner.workdir / f"tram_line_{corner.name}.ibs").write_text(text)
            ibis.check_ibis(text)
        ami_file = ami.ami_text({"typ": measured.fit}, f"tram-line tia at {corner.name}")
        (corner.workdir / "tram_line_rx.ami").write_text(ami_file)
        ami.check_ami(ami_file)
        library = ami.build(corner.workdir)

    with cpu.part("eyes and margin", spent):
        figures = bench.eyes(measured, library)
        margin, *_ = bench.margin(measured.parameters)
    print(f"stat_height_mv = {figures['stat'][0]:.2f}")
    print(f"stat_width_ui = {figures['stat'][1]:.4f}")
    print(f"ami_height_mv = {figures['ami'][0]:.2f}")
    print(f"ami_width_ui = {figures['ami'][1]:.4f}")
    print(f"margin_ui = {margin:.4f}")
    print(f"# margin is an estimate with {bench.NOISE_MV_RMS} mV rms of noise, {bench.JITTER_PS_RMS} ps rms of "
          f"random jitter and the measured duty error of {measured.parameters['duty_ps']:.1f} ps")
    bench.save(measured, tables, corner.workdir)
    print(f"cpu_s = {benches.CPU['seconds']:.1f}", flush=True)
    return {"parameters": measured.parameters, "eyes": figures, "clock_front": measured.clock_front,
            "parameters_path": corner.workdir / f"link_{corner.name}.json"}


def train(corner, parameters_path):
    """The logic trained in cocotb on this corner's link model; its training time is the logic's figure."""
    command = [sys.executable, "-m", "tests.logic", "--corner", corner.name, "--params", str(parameters_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        print(f"training_us = {value}" if name == "training_us" else f"# logic: {line}")
    if result.returncode != 0:
        # a training that fails is a result of the logic, so the model's own figures still stand
        print(f"# training on the link model failed (exit {result.returncode}): {result.stderr.strip()[-300:]}")


def main():
    corner = Corner.from_environment()
    outcome = run(corner)
    train(corner, outcome["parameters_path"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, RuntimeError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
