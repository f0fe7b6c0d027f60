# ----------------------------------------------------------------------------
# records.py: checks common to every record of codes
# ----------------------------------------------------------------------------

import numpy as np


def numeric_record(values, error):
    """A one-dimensional, non-empty array of finite numbers, or error raised with the reason."""
    try:
        record = np.asarray(values)
    except (TypeError, ValueError):
        raise error("the record is garbled") from None
    if record.ndim != 1:
        raise error(f"the record has {record.ndim} dimensions instead of one")
    if record.size == 0:
        raise error("the record holds no sample")
    if record.dtype.kind not in "iuf":
        raise error(f"the record holds {record.dtype} values, not numbers")
    if not np.all(np.isfinite(record)):
        raise error("the record holds a value that is not finite")
    return record
