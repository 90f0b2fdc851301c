"""Repository paths."""

from pathlib import Path

# The inputs and committed views belong to the checkout that holds the
# package, so every command finds them from any folder
REPOSITORY = Path(__file__).resolve().parents[1]
TEMPLATE = REPOSITORY / "spec" / "template.toml"
LIBRARY = REPOSITORY / "spec" / "library.toml"
SETTINGS = REPOSITORY / "spec" / "characterisation.toml"
TYPICAL_LIBERTY = REPOSITORY / "lib" / "busk__tt_025C_1v80.lib"
