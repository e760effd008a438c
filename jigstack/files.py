import os
import secrets
from pathlib import Path

CHUNK = 1 << 16


class WriteError(OSError):
    pass


def _cause(error):
    if isinstance(error, OSError) and error.errno is not None and error.strerror:
        return f"[Errno {error.errno}] {error.strerror}"
    return str(error)


def same_file(first, second):
    try:
        if os.path.samefile(first, second):
            return True
    except OSError:
        pass
    return Path(first).resolve() == Path(second).resolve()


def check_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise WriteError(f"cannot write into {folder}: no such folder")


def check_output(path, inputs=()):
    name = os.fspath(path)
    path = Path(path)
    for source in inputs:
        if same_file(path, source):
            raise WriteError(f"cannot write {name}: it is the input {os.fspath(source)}")
    if not path.parent.is_dir():
        raise WriteError(f"cannot write {name}: no folder {path.parent}")

    # a rename would replace a read-only file that an open could not write
    if path.exists() and not os.access(path, os.W_OK):
        raise WriteError(f"cannot write {name}: [Errno 13] Permission denied")


def _create(path):
    # os.open with 0666 leaves the mode to the umask, where mkstemp would
    # give 0600
    for _ in range(100):
        temporary = path.with_name(f".{path.name}.{secrets.token_hex(4)}.tmp")
        try:
            return temporary, os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL | os.O_CLOEXEC, 0o666)
        except FileExistsError:
            continue
    raise FileExistsError(f"no free temporary name beside {path}")


def _read(temporary):
    descriptor = os.open(temporary, os.O_RDONLY | os.O_CLOEXEC)
    try:
        chunks = []
        while chunk := os.read(descriptor, CHUNK):
            chunks.append(chunk)
        return b"".join(chunks)
    finally:
        os.close(descriptor)


def write_bytes(path, data, inputs=(), check=None):
    check_output(path, inputs)
    name = os.fspath(path)
    path = Path(path)
    temporary = None
    try:
        temporary, descriptor = _create(path)
        try:
            view = memoryview(data)
            while view:
                view = view[os.write(descriptor, view[:CHUNK]):]
            os.fsync(descriptor)
        finally:
            os.close(descriptor)

        if _read(temporary) != data:
            raise WriteError(f"cannot write {name}: the written bytes read back differently")
        if check is not None:
            try:
                check(temporary)
            except Exception as error:
                raise WriteError(f"cannot write {name}: {error}") from error

        os.replace(temporary, path)
        temporary = None
    except WriteError:
        raise
    except OSError as error:
        raise WriteError(f"cannot write {name}: {_cause(error)}") from error
    finally:
        if temporary is not None:
            Path(temporary).unlink(missing_ok=True)


def write_text(path, text, inputs=(), check=None, errors="strict"):
    write_bytes(path, text.encode("utf-8", errors), inputs, check)


def copy(source, target):
    check_output(target, [source])
    try:
        data = Path(source).read_bytes()
    except OSError as error:
        raise WriteError(f"cannot copy {os.fspath(source)}: {_cause(error)}") from error
    write_bytes(target, data, [source])


# Markdown tables of the reports

def escape(text):
    return str(text).replace("|", "\\|")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    out += ["| " + " | ".join(escape(field) for field in line) + " |" for line in lines]
    return out
