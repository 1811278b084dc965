"""The operating point of the integrator's plain deck, from ngspice's log of the run."""

import re

from .loop import measure_loop
from .table import MeasureError, printed_values

# Which of ngspice's methods found the point. A log that took none of the notes
# converged by Newton iteration from the start.
NEWTON, GMIN, SOURCE, TRANSIENT = 0, 1, 2, 3
FALLBACK = "Transient op started"
GMIN_DONE = re.compile(r"(Dynamic|True|spice3) gmin stepping completed")
SOURCE_DONE = "Source stepping completed"
STARTED = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping")
NAMES = ("op_out_v", "op_in_v", "op_pd_v", "op_vdd_v", "op_idd_ua")


def op_method(text):
    if FALLBACK in text:
        return TRANSIENT
    if SOURCE_DONE in text:
        return SOURCE
    if GMIN_DONE.search(text):
        return GMIN
    if STARTED.search(text):
        raise MeasureError("the log starts a stepping method that neither completes nor falls back")
    return NEWTON


def op_values(text):
    try:
        return printed_values(text, NAMES)
    except MeasureError as error:
        raise MeasureError(f"{error}; the operating point did not run") from None


def measure_plain(text, loop_table):
    """Figures of the plain deck: none of the rows' figures when the point needs the fallback.

    The loop is measured on the point that the op found. Where the loop gain is below unity
    even at the sweep's first frequency (an output stage that never starts), the op's own
    figure still stands and the loop's figures are left out, so that the loop row has no value
    there. Any other fault of the loop table is an error.
    """
    values = op_values(text)
    method = op_method(text)
    figures = {"op_method": method}
    if method == TRANSIENT:
        return figures

    # pd high: the leakage equilibrium, judged by its supply current alone
    if values["op_pd_v"] > values["op_vdd_v"] / 2:
        figures["plain_op_pd_ua"] = abs(values["op_idd_ua"])
        return figures

    figures["plain_op_mv"] = 1e3 * abs(values["op_out_v"] - values["op_in_v"])
    if abs(loop_table.complex("loop")[0]) <= 1:
        return figures
    loop = measure_loop(loop_table)
    figures["plain_ugf_mhz"] = loop["ugf_mhz"]
    figures["plain_pm_deg"] = loop["pm_deg"]
    return figures
