# Output paths
import os
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def nearest_existing(path):
    for candidate in [path] + list(path.parents):
        if candidate.exists():
            return candidate
    return pathlib.Path(".")


def given(raw, name, error_class):
    # Refuse an empty path, which pathlib would read as the working folder
    text = os.fspath(raw)
    if not text.strip():
        raise error_class(f"{name} is empty; give a path")
    return pathlib.Path(text), text


def try_writing(path, name, error_class, folder):
    # Try making the path
    # As root every permission check passes, and /proc or /sys still take no new file, so only a try tells.
    # A link is left to the write itself, which would otherwise make the file that the link names.
    if path.is_symlink():
        return path
    made = []
    try:
        for parent in reversed([path] + list(path.parents) if folder else list(path.parents)):
            if not parent.exists():
                parent.mkdir()
                made.append(parent)
        if not folder and not path.exists():
            with path.open("x"):
                made.append(path)
        elif not folder:
            with path.open("a"):
                pass
    except OSError as error:
        where = nearest_existing(path.parent)
        verb, kind = ("made", "folder") if folder else ("written", "path")
        raise error_class(f"{name} {path} cannot be {verb} in {where} ({error.strerror or error}); give a {kind} "
                          "that you can write") from None
    finally:
        for item in reversed(made):
            item.rmdir() if item.is_dir() else item.unlink()
    return path


def check_folder(raw, name, error_class):
    # Refuse a folder that cannot be made
    path, _ = given(raw, name, error_class)
    existing = nearest_existing(path)
    if existing == path and not path.is_dir():
        raise error_class(f"{name} {path} is a file, not a folder")
    if not existing.is_dir():
        raise error_class(f"{name} {path} cannot be made, because {existing} is a file")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise error_class(f"{name} {path} cannot be made, because {existing} is not writable")
    return try_writing(path, name, error_class, folder=True)


def check_file(raw, name, error_class, make_folder=True):
    # Refuse a file that cannot be written
    path, text = given(raw, name, error_class)
    if path.is_dir() or text.endswith(("/", os.sep)):
        raise error_class(f"{name} {text} is a folder; give a file name")
    existing = nearest_existing(path.parent)
    if not make_folder and existing != path.parent and not existing.is_file():
        raise error_class(f"{name} {path} lies in {path.parent}, which does not exist")
    if not existing.is_dir():
        raise error_class(f"{name} {path} cannot be written, because {existing} is a file")
    if not os.access(existing, os.W_OK | os.X_OK) or (path.exists() and not os.access(path, os.W_OK)):
        raise error_class(f"{name} {path} cannot be written here")
    return try_writing(path, name, error_class, folder=False)


def write_text(raw, text, name, error_class):
    # Report a failed write in one line
    path = pathlib.Path(raw)
    try:
        path.write_text(text)
    except OSError as error:
        raise error_class(f"{name} {path} could not be written ({error.strerror or error})") from None
    return path


def plain(error):
    # Word a system error
    if isinstance(error, OSError) and error.strerror:
        where = f"{error.filename} " if error.filename is not None else ""
        return f"{where}could not be used ({error.strerror}); give a path that you can read and write"
    return str(error)
