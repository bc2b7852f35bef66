"""Small helpers shared by the view writers (GDS, LEF, Liberty, Verilog, netlists)."""

import os
import secrets
from pathlib import Path


def atomic_write(path, data):
    """Write `data` to `path` so that readers see either the old file or the whole new one.

    `data` is a str (written as UTF-8, newlines as given), bytes, or an iterable of str
    or bytes chunks (a writer may yield its view piece by piece). The chunks go to a
    temporary file in the same folder, which is flushed, fsynced and then moved over
    `path` with os.replace. If anything raises before the move (the writer's generator
    included), the temporary file is removed, the exception propagates and `path` is
    left as it was. The new file gets mode 0o666 less the umask, like open() would.
    Returns `path` as a Path.
    """
    path = Path(path)
    folder = path.parent
    tmp = folder / f".{path.name}.{os.getpid()}.{secrets.token_hex(4)}.tmp"
    fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(fd, "wb") as f:
            if isinstance(data, (str, bytes, bytearray, memoryview)):
                data = (data,)
            for chunk in data:
                if isinstance(chunk, str):
                    chunk = chunk.encode("utf-8")
                f.write(chunk)
            f.flush()
            os.fsync(f.fileno())
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except FileNotFoundError:
            pass
        raise
    try:
        dfd = os.open(folder, os.O_RDONLY)
    except OSError:
        return path
    try:
        os.fsync(dfd)
    except OSError:
        pass
    finally:
        os.close(dfd)
    return path
