# ----------------------------------------------------------------------------
# agreement_bench.py   model codes against transistor codes
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

from fogsar import model, model_bench, post
from fogsar.model_bench import BenchError


def code_error(model_codes, codes):
    """Largest distance between the two code lists, in LSB."""
    first = np.asarray(model_codes)
    second = np.asarray(codes)
    if first.shape != second.shape or first.size == 0:
        raise BenchError(f"{first.size} model codes against {second.size} transistor codes")
    return int(np.max(np.abs(first - second)))


def main():
    try:
        root, folder = model_bench.prepare()

        # the convert bench on transistors, and the model's own block runs
        decks = {
            "convert": model_bench.testbench_deck(root, "fogsar eight DC conversions at the corner", "convert.sp"),
            "array": model_bench.array_deck(root, False, 1),
            "offset": model_bench.testbench_deck(root, "fogsar comparator offset and noise at the corner",
                                                 "offset.sp"),
        }
        logs = model_bench.run_all(root, decks)

        failures = model_bench.figures(logs["convert"], ("measure_failures",))["measure_failures"]
        if failures != 0:
            raise BenchError(f"the convert run has {failures:g} failed measures")
        inputs, codes = post.convert_codes(os.path.join(folder, "codes.txt"))

        capacitors, parasitic = model_bench.array_nominal(logs["array"])
        comparator = model_bench.figures(logs["offset"], ("offset_mv",))
        converter = model.Converter(np.tile(capacitors, (2, 1)), parasitic, vref=model_bench.VREF,
                                    offset_v=1e-3 * comparator["offset_mv"],
                                    temperature_c=float(os.environ["SIGNOFF_TEMP"]))
        converter, _ = model_bench.with_balance(converter, logs)
        model_codes = converter.convert_dc(inputs)
        print(f"balance_gain = {converter.balance[1]:.5f}")
        for index, (volts, code, estimate) in enumerate(zip(inputs, codes, model_codes)):
            print(f"input_{index}_v = {volts:.5f}")
            print(f"code_{index} = {code}")
            print(f"model_code_{index} = {estimate}")
        print(f"code_error_lsb = {code_error(model_codes, codes)}")
    except (BenchError, ValueError, OSError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
