"""C sources of the package, built once per content and loaded with ctypes.

A source ``src/icicle/<dir>/<name>.c`` is compiled by the machine's C compiler into a shared
library under the system's temporary directory, in a folder named by the hash of the source
and the flags (nothing is written into the repository; a changed source builds anew).  The
flags keep IEEE arithmetic exact (no fast-math, no contraction into fused multiply-adds, no
host-specific instruction set), so a loop gives the same bits as the same operations on
Python floats.  A missing compiler or a failed build is an error, never a fall-back.
"""
from __future__ import annotations

import ctypes
import hashlib
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

PKG = Path(__file__).resolve().parent
CC = os.environ.get("CC", "cc")
CFLAGS = ["-O2", "-std=c11", "-fPIC", "-shared", "-fno-fast-math", "-ffp-contract=off"]

_LOADED: dict = {}


class NativeError(RuntimeError):
    pass


def library(rel: str, functions: dict | None = None) -> ctypes.CDLL:
    """The built library of the C source ``rel`` (relative to the package, e.g.
    ``analysis/dsm_loop.c``), building it when this content has not been built yet;
    ``functions``: {name: (argtypes, restype)} set on it when it is first loaded."""
    if rel in _LOADED:
        return _LOADED[rel]
    src = PKG / rel
    text = src.read_bytes()
    cc = shutil.which(CC)
    if cc is None:
        raise NativeError(f"no C compiler '{CC}' on PATH: {rel} cannot be built (apt-get install gcc)")
    key = hashlib.sha256(text + " ".join(CFLAGS).encode() + cc.encode()).hexdigest()[:16]
    out_dir = Path(tempfile.gettempdir()) / f"icicle-native-{key}"
    lib = out_dir / (src.stem + ".so")
    if not lib.exists():
        out_dir.mkdir(parents=True, exist_ok=True)
        tmp = out_dir / f"{src.stem}.{os.getpid()}.tmp.so"
        r = subprocess.run([cc, *CFLAGS, "-o", str(tmp), str(src), "-lm"],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise NativeError(f"building {rel} failed ({cc}): {r.stderr.strip()[:2000]}")
        os.replace(tmp, lib)            # atomic: a parallel build of the same content is alike
    dll = ctypes.CDLL(str(lib))
    for name, (args, res) in (functions or {}).items():
        fn = getattr(dll, name)
        fn.argtypes, fn.restype = args, res
    _LOADED[rel] = dll
    return dll
