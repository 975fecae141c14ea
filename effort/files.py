import os
from pathlib import Path


def replace_text(path, text):
    """Write text to path through a file of this process's own, renamed over it, so that two processes writing one
    build folder never leave a file half written or read one half written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def process_folder(root, name):
    """root/PID/name: a working folder of this process's own."""
    return Path(root) / str(os.getpid()) / name
