# =============================================================================================
# test_fsm_bench.py  whole searches around band tables from a JSON file
# =============================================================================================
"""Reads FSM_BENCH_JSON ({"source": ..., "cases": [{"name": ..., "f_hz": [16 floats]}]}), runs
one search from EN per case and prints one line a case and failures = N. Case failures are
figures, not test errors: the test fails only when the file cannot be used."""

import json
import os

import cocotb

from cal_bench import TARGET_HZ, Bench, expected_count, possible_choices

F_LIMIT_HZ = 100e6


@cocotb.test()
async def fsm_bench(dut):
    path = os.environ["FSM_BENCH_JSON"]
    with open(path) as fh:
        data = json.load(fh)
    cases = data["cases"]
    assert cases, f"{path}: no cases"
    print(f"fsm_bench: {len(cases)} cases from {path} ({data.get('source', 'no source')})")
    failures = 0
    for k, case in enumerate(cases):
        ftab = [float(f) for f in case["f_hz"]]
        assert len(ftab) == 16, f"{case['name']}: {len(ftab)} frequencies, not 16"
        tb = Bench(dut, case["name"])
        tb.ftab = ftab
        tb.phase_ps = 700.0 * (k % 4)
        await tb.start()
        await tb.run()
        band, done, count = tb.outputs()
        why = list(tb.fails)
        if band is not None:
            allowed = possible_choices(ftab)
            x = expected_count(ftab[band])
            if done != 1:
                why.append("DONE low")
            if band not in allowed:
                why.append(f"code {band:04b} not a possible choice {sorted(allowed)}")
            if abs(count - x) > 1.0:
                why.append(f"final count {count} against {x:.2f}")
            if abs(ftab[band] - TARGET_HZ) > F_LIMIT_HZ:
                why.append(f"f {ftab[band] / 1e9:.4f} GHz beyond 100 MHz")
            line = (f"band {band:04b}  done {done}  count {count}  "
                    f"f {ftab[band] / 1e9:.4f} GHz  windows {len(tb.windows)}")
        else:
            line = "outputs unknown"
        failures += bool(why)
        print(f"fsm_bench: case {case['name']}: {line}: "
              f"{'pass' if not why else 'FAIL ' + '; '.join(why)}")
        await tb.stop()
    print(f"failures = {failures}")
