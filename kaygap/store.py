import json
import zipfile
from pathlib import Path

import numpy as np


class TableError(Exception):
    pass


def save(path, arrays, meta):
    """Writes a table as .npz, its description as JSON in the key 'meta'."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = dict(arrays, meta=np.array(json.dumps(meta, sort_keys=True)))
    temporary = path.with_name(path.name + ".part.npz")
    np.savez(temporary, **arrays)
    temporary.replace(path)
    return path


def load(path, kind, required=()):
    """The arrays and description of a table file, refused unless it is whole and of the kind asked for."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}; run kaygap tables")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise TableError(f"{path} is not a readable table: {error}") from None
    if "meta" not in arrays:
        raise TableError(f"{path} has no description")
    try:
        meta = json.loads(str(arrays.pop("meta")))
    except json.JSONDecodeError:
        raise TableError(f"{path} has an unreadable description") from None
    if meta.get("kind") != kind:
        raise TableError(f"{path} holds a {meta.get('kind')} table, not a {kind} table")
    missing = [name for name in required if name not in arrays]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    for name, values in arrays.items():
        if values.dtype.kind == "f" and not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {name} holds a value that is not finite")
    return arrays, meta
