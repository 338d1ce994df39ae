"""Reading the sign-off configuration and writing scratch copies of it for runs outside CI."""

import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(path):
    return tomllib.loads(pathlib.Path(path).read_text())


def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def dumps(configuration):
    """TOML text of a configuration: plain keys first, then tables, then arrays of tables."""
    plain = {key: value for key, value in configuration.items()
             if not isinstance(value, dict) and not _is_table_array(value)}
    parts = ["".join(f"{key} = {_value(value)}\n" for key, value in plain.items())]
    for key, value in configuration.items():
        if isinstance(value, dict):
            parts.append(f"[{key}]\n" + "".join(f"{name} = {_value(item)}\n" for name, item in value.items()))
    for key, value in configuration.items():
        if _is_table_array(value):
            for entry in value:
                parts.append(f"[[{key}]]\n" + "".join(f"{name} = {_value(item)}\n" for name, item in entry.items()))
    return "\n".join(part for part in parts if part)


def _is_table_array(value):
    return isinstance(value, list) and bool(value) and all(isinstance(item, dict) for item in value)


def magic_extraction(source, target):
    """A copy of a drawn block's configuration without its own extracted netlist, for signoff extract."""
    configuration = load(source)
    configuration.get("library", {}).pop("extracted", None)
    for cell in configuration.get("cell", []):
        cell.pop("extracted", None)
    for key in ("fault", "bench"):
        configuration.pop(key, None)
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(dumps(configuration))
    return target


if __name__ == "__main__":
    import sys
    print(magic_extraction(sys.argv[1], sys.argv[2]))
