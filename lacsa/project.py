# ----------------------------------------------------------------------------
# project.py    Project root, default paths and run options
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class OptionError(ValueError):
    pass


def default(relative):
    """A default input or output, under the project's root wherever lacsa runs."""
    return ROOT / relative


def shown(path):
    """path relative to the root when it lies under it, as headers and help print it."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except (OSError, ValueError):
        return str(path)


def writable_folder(folder, option="--folder"):
    """Refuses a folder that can't be made or written, and leaves nothing behind.

    A probe folder is made and removed in the nearest folder that exists, since
    os.access answers yes to root even under /proc.
    """
    folder = Path(folder)
    existing = folder
    while not existing.exists() and not existing.is_symlink():
        existing = existing.parent
    if not existing.is_dir():
        raise OptionError(f"{option} {folder}: {existing} is not a folder")
    try:
        os.rmdir(tempfile.mkdtemp(prefix=".lacsa-", dir=existing))
    except OSError as error:
        raise OptionError(f"{option} {folder}: {existing} can't be written ({error.strerror})") from None
    return folder


def jobs(value, option="--jobs"):
    """Runs at once; None leaves the choice to the caller."""
    if value is not None and value < 1:
        raise OptionError(f"{option} {value}: at least one run at once is needed")
    return value
