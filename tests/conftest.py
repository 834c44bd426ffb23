"""Test set-up: one thread a process."""
import os

# numpy's BLAS otherwise starts a thread a core in every process, CLI calls included.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
