import pytest

from nansteer import blockruns

DECK = '.model decoder_model d_cosim(simulation="ivlng" sim_args=["{image}"] delay=10p)\n'


def test_image_is_copied_under_a_lower_case_name(tmp_path):
    image = tmp_path / "Clone.AbC" / "build" / "decoder.vvp"
    image.parent.mkdir(parents=True)
    image.write_text("#! vvp image\n")
    run = tmp_path / "run"
    run.mkdir()
    deck = blockruns.local_cosim(DECK.format(image=image), run)
    assert 'sim_args=["./cosim_decoder"]' in deck and str(image) not in deck
    assert (run / "cosim_decoder").read_text() == "#! vvp image\n"
    assert deck == deck.lower()


def test_deck_without_co_simulation_is_unchanged(tmp_path):
    assert blockruns.local_cosim("v1 a 0 1\n", tmp_path) == "v1 a 0 1\n"


def test_missing_image_fails(tmp_path):
    with pytest.raises(ValueError, match="no co-simulation image"):
        blockruns.local_cosim(DECK.format(image=tmp_path / "decoder.vvp"), tmp_path)
