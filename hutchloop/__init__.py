# ----------------------------------------------------------------------------
# __init__.py  the project's Python: measurements, the loop model, sweeps
# ----------------------------------------------------------------------------
import os

# One thread a process: the model's small matrices gain nothing from BLAS
# threads, whose spinning took seven cores from the sign-off's ngspice runs.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
