#!/usr/bin/env python3
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
from ring import CODES, bias_vbn, free_running  # noqa: E402


def main():
    # the bias block's schematic sets VBN beside the extracted prescaler
    spice.FIXTURES.add("bias")
    start = time.process_time()
    vbn = bias_vbn(spice.folder("prescaler_codes/vbn"))
    with ThreadPoolExecutor(max_workers=spice.jobs()) as pool:
        runs = {(divide, code): pool.submit(free_running, vbn, code, divide) for divide in (2, 3) for code in CODES}
        free = {key: run.result()[0] for key, run in runs.items()}
    for (divide, code), ghz in sorted(free.items()):
        print(f"free{divide}_ghz_code{code} = {ghz:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {time.process_time() - start + usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"prescaler codes: {error}", file=sys.stderr)
        sys.exit(1)
