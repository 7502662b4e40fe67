"""The kit's KLayout PCell library."""

import os
import pathlib
import sys


def load(tag):
    """Register the kit's library SG13_dev, as its own start-up macro does, or exit with a message."""
    try:
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    except KeyError:
        print(f"{tag}: PDK_ROOT is not set", file=sys.stderr)
        sys.exit(1)
    sys.path.append(str(kit))
    sys.path.append(str(kit / "pycell4klayout-api" / "source" / "python"))
    import sg13g2_pycell_lib  # noqa: F401
