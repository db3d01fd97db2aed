import importlib.util
import pathlib

import pytest

FOLDER = pathlib.Path(__file__).resolve().parent / "cases" / "decks"
SPEC = importlib.util.spec_from_file_location("generate_decks", FOLDER / "generate.py")
generate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generate)
DECKS = generate.golden()


def test_every_golden_file_has_its_deck():
    assert sorted(DECKS) == sorted(path.name for path in FOLDER.glob("*.sp"))


@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_is_byte_for_byte_the_golden_one(name):
    assert DECKS[name] == (FOLDER / name).read_text()


def test_golden_decks_hold_no_absolute_path():
    for name, text in DECKS.items():
        assert str(generate.ROOT) not in text and "/tmp" not in text, name
