# ----------------------------------------------------------------------------
# felane/characterise/__init__.py
# Operating points and characterisation
# ----------------------------------------------------------------------------

import tomllib


def read_toml(path, error):
    """A configuration file, or error with the reason it can't be read."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error("%s: no such file" % path)
    except tomllib.TOMLDecodeError as problem:
        raise error("%s: not valid TOML (%s)" % (path, problem))
