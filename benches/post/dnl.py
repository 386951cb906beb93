"""Differential non-linearity of both phases over the 16 codes, from the dnl bench's table."""

import numpy as np

from waveform import MeasureError, run, table_in_run

CODES = 16


def dnl(currents):
    """Largest |DNL| in LSB against the end-point line of one phase."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise MeasureError(f"{currents.size} codes, expected {CODES}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("current does not rise with code")
    return float(np.max(np.abs(np.diff(currents) / lsb - 1))), lsb


COLUMNS = ["code", "isink", "code_again", "isource"]     # wrdata pairs each vector with its index


def measure(table):
    for name in ("code", "code_again"):
        if not np.array_equal(table[name], np.arange(CODES)):
            raise MeasureError(f"column {name} is not the codes 0 to {CODES - 1}")
    sink, sink_lsb = dnl(table["isink"])
    source, source_lsb = dnl(table["isource"])
    return {
        "dnl_sink_lsb": sink,
        "dnl_source_lsb": source,
        "dnl_lsb": max(sink, source),
        "lsb_sink_ua": sink_lsb * 1e6,
        "lsb_source_ua": source_lsb * 1e6,
    }


if __name__ == "__main__":
    run(lambda: measure(table_in_run("dnl.txt", COLUMNS, columns=COLUMNS)))
