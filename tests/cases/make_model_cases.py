import json
import sys
from pathlib import Path

USAGE = "make_model_cases.py COMMIT tt=PATH ss=PATH ff=PATH, each PATH a parameters.json of the model bench"
CORNERS = ("tt", "ss", "ff")
SOURCE = ("Test input for the logic bench, not a result, written by tests/cases/make_model_cases.py from the "
          "parameters.json that the model bench (benches/model.py model) wrote at corner {corner} on commit "
          "{commit}: {measured}")


def main(arguments):
    if len(arguments) != 1 + len(CORNERS):
        raise SystemExit(USAGE)
    commit, paths = arguments[0], dict(argument.split("=", 1) for argument in arguments[1:])
    if set(paths) != set(CORNERS):
        raise SystemExit(USAGE)
    for corner in CORNERS:
        mapping = json.loads(Path(paths[corner]).read_text())
        mapping["source"] = SOURCE.format(corner=corner, commit=commit, measured=mapping.get("source", ""))
        path = Path(__file__).with_name(f"model_{corner}.json")
        path.write_text(json.dumps(mapping, indent=2) + "\n")
        print(path)


if __name__ == "__main__":
    main(sys.argv[1:])
