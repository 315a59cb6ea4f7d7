"""CACE script: the spread over mismatch of each figure of a collated parameter.

CACE calls postprocess once for each set of conditions, with the figures of
its runs in sample order. Sample 0 is the run without mismatch and is left
out; the spread is the sample standard deviation (n - 1), as sign-off's
sigma statistic takes it.
"""

import statistics


def postprocess(results, conditions):
    samples = [int(float(sample)) for sample in conditions["sample"]]
    spreads = {}
    for name, values in results.items():
        if len(values) != len(samples):
            raise ValueError(f"{name}: {len(values)} values for {len(samples)} samples")
        drawn = [value for sample, value in zip(samples, values) if sample > 0]
        if len(drawn) < 2:
            raise ValueError(f"{name}: fewer than two mismatch samples")
        spreads[f"{name}_sigma"] = [statistics.stdev(drawn)]
    return spreads
