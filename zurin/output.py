import os
import tempfile
from pathlib import Path


class OutputError(Exception):
    pass


def replace_together(writers):
    """Write every output under a temporary name, then move them all into place, so a failed run leaves none."""
    written = {}
    path = None
    try:
        for path, write in writers.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
            os.close(handle)
            written[path] = temporary
            write(temporary)
            os.chmod(temporary, 0o644)
        for path, temporary in written.items():
            os.replace(temporary, path)
    except (OSError, RuntimeError) as error:
        raise OutputError(f"cannot write {path}: {error}") from error
    finally:
        for temporary in written.values():
            if os.path.exists(temporary):
                os.remove(temporary)


def write_texts(texts):
    """replace_together for files whose whole text is known."""
    replace_together({path: (lambda temporary, text=text: Path(temporary).write_text(text))
                      for path, text in texts.items()})


def prepare_folder(path):
    """Make an output folder and show that a file can be written in it, before a long run starts."""
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
        handle, probe = tempfile.mkstemp(dir=path, prefix=".probe.")
        os.close(handle)
        os.remove(probe)
    except OSError as error:
        raise OutputError(f"cannot write in {path}: {error}") from error
    return path
