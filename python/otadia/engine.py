"""ctypes binding to libotadia's C ABI. The engine makes every shape; this
module only passes strings in and turns the returned text into records."""
import ctypes
import os

_HERE = os.path.dirname(os.path.abspath(__file__))
_DEFAULT_LIB = os.path.normpath(os.path.join(_HERE, "..", "..", "build", "engine", "libotadia.so"))


class EngineError(RuntimeError):
    """A message from the engine, e.g. '[ERROR PRM-0002] mos_stack: ...'."""


_lib = None


def _load():
    global _lib
    if _lib is None:
        path = os.environ.get("OTADIA_LIB", _DEFAULT_LIB)
        if not os.path.exists(path):
            raise EngineError(f"{path}: libotadia not found; run 'make' in the Otadia checkout first")
        lib = ctypes.CDLL(path)
        lib.otadia_primitive.argtypes = [ctypes.c_char_p, ctypes.c_char_p, ctypes.c_char_p,
                                         ctypes.POINTER(ctypes.c_void_p)]
        lib.otadia_primitive.restype = ctypes.c_int
        lib.otadia_free.argtypes = [ctypes.c_void_p]
        lib.otadia_free.restype = None
        _lib = lib
    return _lib


def build(kind, params):
    """Runs the engine for `kind` with string parameters {name: '0.5u'}.
    Returns (cell_name, rects, texts): rects as (layer, datatype, x0, y0, x1, y1)
    and texts as (layer, datatype, x, y, text), coordinates in nm."""
    for key, value in params.items():
        if not isinstance(value, str):
            raise EngineError(f"parameter '{key}' must be a string, got {type(value).__name__}")
        if any(c in value for c in ";= \t\n") and key not in ("source", "template"):
            raise EngineError(f"parameter '{key}' = '{value}' contains a separator character")
    lib = _load()
    out = ctypes.c_void_p()
    if any(c in v for v in params.values() for c in ";\n\t "):
        raise EngineError("a path with a space or separator cannot be passed to the engine")
    text_params = ";".join(f"{k}={v}" for k, v in params.items())
    rc = lib.otadia_primitive(None, kind.encode(), text_params.encode(), ctypes.byref(out))
    try:
        text = ctypes.string_at(out.value).decode() if out.value else ""
    finally:
        lib.otadia_free(out)
    if rc != 0:
        raise EngineError(text)
    name, rects, texts = "", [], []
    for line in text.splitlines():
        f = line.split(" ")
        if f[0] == "cell":
            name = f[1]
        elif f[0] == "R":
            rects.append(tuple(int(v) for v in f[1:7]))
        elif f[0] == "T":
            texts.append((int(f[1]), int(f[2]), int(f[3]), int(f[4]), " ".join(f[5:])))
    return name, rects, texts
