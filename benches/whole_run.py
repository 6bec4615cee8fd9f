# ==============================================================================
# whole_run.py   whole modulator run and the model's replay of it
# ==============================================================================
"""Runs benches/whole.sp on the netlist that signoff hands over, prints the
whole-run figures, and replays the model's stage 1 on the circuit's own input
and Y1 codes with parameters from a short run of the same integrator. The
agreement is the RMS difference of u = 4 V1 - 1.6 Y1 over the record."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks                                                 # noqa: E402
import whole_post                                                   # noqa: E402
from amants import model                                            # noqa: E402


def deck(header, netlist):
    """The whole bench with the corner's models and cells, and its
    assemblies found from the project's root."""
    title, _, body = (ROOT / "benches" / "whole.sp").read_text().partition("\n")
    body = body.replace(".include cells/", f".include {ROOT}/cells/")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def main():
    folder, header, netlist = model_blocks.signoff_environment("whole_run")

    # the long run and the short integrator run side by side
    try:
        gains, _ = model_blocks.measure_gains(folder, header, netlist)
        with ThreadPoolExecutor(max_workers=1) as pool:
            short = pool.submit(model_blocks.measure_stage1, folder, header, netlist, gains["io1_v"],
                                gains["cmr2_v"])
            model_blocks.run_deck(folder, "whole", deck(header, netlist))
            stage1, _ = short.result()
    except model_blocks.BenchError as problem:
        raise SystemExit(f"whole_run: {problem}") from None

    # stage 1 replayed on the circuit's own input, held when the block run
    # finds Cs holds it, and Y1; the one-step error shows what the replay
    # integrates
    params = model.stage1_parameters(stage1)
    records = whole_post.main(folder / "whole", stage1["delay_s"])
    x, y1, v1_circuit = records["x"], records["y1"], records["v1"]
    v1 = model.replay_stage1(x, y1, v1_circuit[0], params)
    u_circuit = 4 * v1_circuit - 1.6 * y1
    u_model = 4 * v1 - 1.6 * y1
    print(f"agree_pct = {model.agreement_pct(u_circuit, u_model):.4f}")
    step = model.step_rms_uv(x[:-1], y1[:-1], v1_circuit[:-1], v1_circuit[1:], params)
    print(f"replay_step_uv = {step:.2f}")
    print(f"stage1_fit_rms_uv = {stage1['fit_rms_uv']:.2f}")
    print(f"stage1_delay_ns = {1e9 * stage1['delay_s']:.4f}")
    print(f"stage1_vref = {stage1['vref']:.6f}")


if __name__ == "__main__":
    main()
