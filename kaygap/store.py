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


def check_labels(path, arrays, name):
    labels = arrays[name]
    if labels.ndim != 1 or labels.dtype.kind != "U" or len(labels) == 0:
        raise TableError(f"{path}: {name} is not a list of labels")
    if len(set(labels.tolist())) != len(labels):
        raise TableError(f"{path}: {name} repeats a label")


def check_axis(path, arrays, name, least=1):
    axis = arrays[name]
    if axis.ndim != 1 or axis.dtype.kind not in "iuf" or len(axis) < least:
        raise TableError(f"{path}: axis {name} is not a 1-D list of at least {least} numbers")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"{path}: axis {name} is not strictly ascending")


def check_shapes(path, arrays, names, axes):
    """Refuses an array whose shape is not that of its axes, or that holds no numbers."""
    shape = tuple(len(arrays[axis]) for axis in axes)
    for name in names:
        if arrays[name].shape != shape:
            raise TableError(f"{path}: {name} has shape {arrays[name].shape}, its axes {' x '.join(axes)} give {shape}")
        if arrays[name].dtype.kind not in "iuf":
            raise TableError(f"{path}: {name} does not hold numbers")
