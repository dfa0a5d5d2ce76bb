import argparse

import pytest

from gapel import cli


def subcommands():
    parser = cli.command_parser()
    [choices] = [action for action in parser._actions if isinstance(action, argparse._SubParsersAction)]
    return choices.choices


def test_every_subcommand_is_there():
    assert sorted(subcommands()) == ["histograms", "qa", "reference", "run", "validate", "write"]


def bare_options(parser):
    return [action.dest for action in parser._actions if not action.help or action.help == argparse.SUPPRESS]


@pytest.mark.parametrize("name", ["histograms", "qa", "reference", "run", "validate", "write"])
def test_every_option_has_help(name):
    bare = bare_options(subcommands()[name])
    assert bare == [], f"gapel {name}: {bare} have no help text"


def test_option_without_help_is_seen():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec file")
    parser.add_argument("--build")
    assert bare_options(parser) == ["build"]


def test_help_names_each_default(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["run", "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    for part in ("--workers WORKERS ngspice processes at a time", "(default: build)",
                 "(default: tests/cases/netlists)", "(default: signoff/pending)"):
        assert part in text
