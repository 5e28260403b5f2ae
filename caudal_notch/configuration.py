import tomllib
from pathlib import Path


class ConfigurationError(Exception):
    pass


def configuration_files(path, root=".", seen=None):
    # included files come before the one that includes them; paths in a
    # configuration are relative to the project's root
    root = Path(root)
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise ConfigurationError(f"{path}: included twice")
    seen.add(path.resolve())
    if not path.is_file():
        raise ConfigurationError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"{path}: {error}") from None

    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    files = []
    for name in include:
        files += configuration_files(root / name, root, seen)
    files.append((path, data))
    return files
