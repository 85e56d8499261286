"""Outputs staged beside their place and moved in only once complete, so an error or an interrupt leaves the
earlier output or none in place. A failed run's staging stays beside it, named .partial, for its logs."""

import shutil
from contextlib import contextmanager
from pathlib import Path

from .errors import ErinfError


def staging(out):
    out = Path(out)
    return out.with_name(f"{out.name}.partial")


def _stale(out):
    return out.with_name(f"{out.name}.stale")


def _reason(err):
    return err.strerror or str(err)


def _remove(path):
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path)
    elif path.exists() or path.is_symlink():
        path.unlink()


@contextmanager
def folders(outs):
    """Yield a staging folder beside each output folder; each replaces its output once the block ends well."""
    outs = [Path(out) for out in outs]
    for out in outs:
        if out.name in ("", ".."):
            raise ErinfError(f"{out} can't be replaced as an output folder; give a folder of its own")
        if out.exists() and not out.is_dir():
            raise ErinfError(f"{out} is a file, not an output folder")
    stages = [staging(out) for out in outs]
    for out, stage in zip(outs, stages):
        try:
            for leftover in (stage, _stale(out)):
                _remove(leftover)
            stage.mkdir(parents=True)
        except OSError as err:
            _discard(stages)
            raise ErinfError(f"can't write {out}: {_reason(err)}") from None

    try:
        yield stages
        for out, stage in zip(outs, stages):
            _replace(stage, out)
    except ErinfError:
        # A failed run keeps its staging beside the output, because its error names a run folder in there whose
        # log tells why; the next run removes it. One that holds no run folder, an interrupt or a crash leaves
        # nothing.
        _discard([stage for stage in stages if not any(path.is_dir() for path in stage.glob("*"))])
        raise
    except BaseException:
        _discard(stages)
        raise


@contextmanager
def folder(out):
    with folders([out]) as (stage,):
        yield stage


def _replace(stage, out):
    # the earlier output is moved aside rather than removed first, so the folder is missing only between two renames
    stale = _stale(out)
    try:
        if out.exists():
            out.rename(stale)
        stage.rename(out)
        _remove(stale)
    except OSError as err:
        raise ErinfError(f"can't write {out}: {_reason(err)}") from None


def _discard(stages):
    for stage in stages:
        shutil.rmtree(stage, ignore_errors=True)


@contextmanager
def files(folder, name):
    """Yield a staging folder NAME.partial inside folder; its files move to their places in folder once the
    block ends well."""
    folder = Path(folder)
    stage = folder / f"{name}.partial"
    try:
        _remove(stage)
        stage.mkdir(parents=True)
    except OSError as err:
        raise ErinfError(f"can't write {folder}: {_reason(err)}") from None

    try:
        yield stage
        for path in sorted(path for path in stage.rglob("*") if path.is_file()):
            target = folder / path.relative_to(stage)
            try:
                target.parent.mkdir(parents=True, exist_ok=True)
                path.replace(target)
            except OSError as err:
                raise ErinfError(f"can't write {target}: {_reason(err)}") from None
    finally:
        shutil.rmtree(stage, ignore_errors=True)
