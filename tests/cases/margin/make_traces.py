"""Writes the trace files beside it, which tests/test_margin.py reads: python3 make_traces.py"""
import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
WORDS = 12

taps = {f"tap{tap}": np.full(WORDS, code, dtype=np.int16) for tap, code in enumerate((9, -3, 3, -2))}
positions = np.column_stack([30e-12 + 1e-12 * (np.arange(WORDS) % 3), 31e-12 + 1e-12 * (np.arange(WORDS) % 2)])

# the last word is never stepped
positions[-1] = np.nan
np.savez(HERE / "trace_good.npz", positions=positions, data_code=np.full(WORDS, 9, dtype=np.int16), **taps)

gap = positions.copy()
gap[5, 0] = np.nan
np.savez(HERE / "trace_gap.npz", positions=gap, **taps)
np.savez(HERE / "trace_no_positions.npz", **taps)
np.savez(HERE / "trace_one_column.npz", positions=positions[:, :1], **taps)
(HERE / "trace_garbled.npz").write_text("not a numpy archive\n")
