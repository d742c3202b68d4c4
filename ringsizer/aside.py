import fcntl
import os
import shutil
from contextlib import contextmanager
from pathlib import Path

# each path that a held run has put in place, with the copy of what it replaced or None
_held = None


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _remove(path):
    if path is None or not os.path.lexists(path):
        return
    if Path(path).is_dir() and not Path(path).is_symlink():
        shutil.rmtree(path)
    else:
        os.unlink(path)


def _beside(path, what):
    return path.with_name(f"{path.name}.{os.getpid()}.{what}")


@contextmanager
def _locked(folder):
    # swaps in one folder take turns, because two renames leave a moment with no view in place
    handle = os.open(folder, os.O_RDONLY)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield
    finally:
        os.close(handle)


def _holds(final):
    """Whether a held run keeps what final was when the run began, so that what stands there now is its own."""
    return _held is not None and final in {path for path, _kept in _held}


def _keep(final, kept):
    """Hold what a swap replaced until the run ends, or drop it where no run is held or the run holds it already."""
    if _held is None or _holds(final):
        _remove(kept)
    else:
        _held.append((final, kept))


# folders

@contextmanager
def folder(final):
    """A folder beside final to write the views in, put in place of final when the block has finished.

    A block that fails leaves final as it was, and its folder stays for the logs that an error names until the
    next run of the stage.
    """
    final = Path(final)
    final.parent.mkdir(parents=True, exist_ok=True)

    # what runs that have ended left beside the folder
    for stale in final.parent.glob(f"{final.name}.*.*"):
        pid, _dot, what = stale.name[len(final.name) + 1:].partition(".")
        if what in ("partial", "old", "replaced") and pid.isdigit() and not _alive(int(pid)):
            _remove(stale)

    partial = _beside(final, "partial")
    _remove(partial)
    partial.mkdir()

    yield partial

    kept = _beside(final, "replaced" if _holds(final) else "old")
    _remove(kept)
    with _locked(final.parent):
        had = os.path.lexists(final)
        if had:
            os.rename(final, kept)
        os.rename(partial, final)
    _keep(final, kept if had else None)


# files

def write_text(path, text):
    """A file replaced whole, so that a reader finds the old text or the new, never a part."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = _beside(path, "partial")
    partial.write_text(text)
    kept = None
    if _held is not None and not _holds(path) and path.is_file():
        kept = _beside(path, "old")
        _remove(kept)
        os.link(path, kept)
    os.replace(partial, path)
    _keep(path, kept)
    return path


# a run

@contextmanager
def together():
    """Every view put in place inside the block is put back as it was when the block fails."""
    global _held
    if _held is not None:
        raise RuntimeError("a held run is already open")
    _held = []
    try:
        yield
    except BaseException:
        for final, kept in reversed(_held):
            with _locked(final.parent):
                if kept is not None and not kept.is_dir():
                    os.replace(kept, final)
                    continue
                _remove(final)
                if kept is not None:
                    os.rename(kept, final)
        raise
    else:
        for _final, kept in _held:
            _remove(kept)
    finally:
        _held = None
