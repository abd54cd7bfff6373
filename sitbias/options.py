"""Argument types and file reading shared by the project's commands."""

import argparse
import tomllib


def positive(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"must be a whole number of at least 1, not {text!r}")
    return int(text)


def read_toml(path, what, error):
    """The TOML file at path as a dict; an unreadable or malformed file raises error, naming it as what."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as failure:
        raise error(f"cannot read {what} {path}: {failure.strerror}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{what} {path} is not TOML: {failure}") from None


def read_lines(path, error):
    """The UTF-8 text file at path as a list of lines; an unreadable file raises error."""
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{path}: unreadable ({failure})") from None
