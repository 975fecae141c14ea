import json
from pathlib import Path

from .files import replace_text


class Cache:
    """Measured figures keyed by the SHA-256 of the rendered deck; never waveforms."""

    def __init__(self, root):
        self.root = Path(root)
        self.root.mkdir(parents=True, exist_ok=True)
        self.hits = 0
        self.misses = 0

    def path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.exists():
            self.misses += 1
            return None
        try:
            value = json.loads(path.read_text())
            if not isinstance(value, dict) or not isinstance(value.get("figures"), dict):
                raise ValueError("no figures")
        except (ValueError, OSError):
            # an unreadable entry is dropped and the point simulated again
            path.unlink(missing_ok=True)
            self.misses += 1
            return None
        self.hits += 1
        return value["figures"]

    def put(self, key, figures):
        replace_text(self.path(key), json.dumps({"figures": figures}))
