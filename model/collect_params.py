"""Writes model/culvet_model_params.svh from the parameter files that the model bench fitted at each corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import model_fit as fit  # noqa: E402


def main(arguments):
    if len(arguments) < 2:
        print("usage: collect_params.py OUTPUT CORNER=FILE ...", file=sys.stderr)
        return 2
    output, blocks = Path(arguments[0]), {}
    try:
        for argument in arguments[1:]:
            corner, _, path = argument.partition("=")
            found = fit.read_params(path)
            if corner not in found:
                raise ValueError(f"{path}: no {corner} block")
            blocks[corner] = found[corner]
        missing = [corner for corner in fit.CORNERS if corner not in blocks]
        if missing:
            raise ValueError(f"no parameters for {', '.join(missing)}")
        names = set(blocks[fit.CORNERS[0]])
        if any(set(block) != names for block in blocks.values()):
            raise ValueError("the corners do not have the same parameters")
        text = fit.params_text({corner: blocks[corner] for corner in fit.CORNERS}, "make model-params")
    except ValueError as error:
        print(f"collect_params: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
