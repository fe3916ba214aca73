# ===========================================================================
# conftest.py             Test session settings
# ===========================================================================

import os

# One BLAS thread a process, set before NumPy loads. The suite starts many
# short script processes, and the default thread pool costs more to start
# than the scripts take to run.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
