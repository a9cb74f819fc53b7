"""Board channel: the Python ladder against ngspice, and broken netlists."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from lepsa import channel

UI = 62.5e-12
EDGE = 15e-12
SWING_SIDE = 0.4
STEP = 1e-12
WINDOW = 16384 * STEP


@pytest.fixture(scope="session")
def spice_env(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spiceinit")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def run_ngspice(deck, folder, env):
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not [line for line in log.splitlines() if line.lower().lstrip().startswith("error")], log


def channel_deck(length, analysis, source):
    return f"""channel {length} testbench
.include {channel.CHANNEL_DIR}/section.sp
.include {channel.CHANNEL_DIR}/{length}.sp
Vp sourcep 0 {source[0]}
Vn sourcen 0 {source[1]}
Rsourcep sourcep inp 50
Rsourcen sourcen inn 50
X1 inp inn outp outn channel_{length}
Rloadp outp 0 50
Rloadn outn 0 50
.control
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def source_pulse(time):
    """Differential one-UI pulse, 62.5 ps at half height, linear 15 ps edges, starting at 100 ps."""
    start = 100e-12
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - start - UI) / EDGE, 0, 1)
    return 2 * SWING_SIDE * (rise - fall)


def fft_pulse_response(length):
    time = np.arange(int(round(WINDOW / STEP))) * STEP
    spectrum = np.fft.rfft(source_pulse(time))
    frequency = np.fft.rfftfreq(time.size, STEP)

    # The ladder is far past cutoff above 100 GHz, and the DC bin takes the 1 MHz value.
    band = frequency <= 100e9
    evaluated = np.where(frequency[band] > 0, frequency[band], 1e6)
    sdd21 = np.zeros(frequency.size, dtype=complex)
    sdd21[band] = channel.channel(length, evaluated).s[:, 1, 0]
    return time, np.fft.irfft(spectrum * sdd21 / 2, n=time.size)


@pytest.mark.parametrize("length", ["short", "long"])
def test_pulse_response_matches_s21(length, tmp_path, spice_env):
    stop = 3.5e-9
    source = tuple(f"pulse(0 {level} 100p 15p 15p 47.5p 10n)" for level in (SWING_SIDE, -SWING_SIDE))
    analysis = f"tran 0.5p {stop:g} 0 0.5p\nwrdata out.txt v(outp)-v(outn)"
    run_ngspice(channel_deck(length, analysis, source), tmp_path, spice_env)
    data = np.loadtxt(tmp_path / "out.txt", skiprows=1, ndmin=2)
    assert data[-1, 0] == pytest.approx(stop, rel=1e-6, abs=0), "transient stopped early"

    time, expected = fft_pulse_response(length)
    inside = time <= stop
    time, expected = time[inside], expected[inside]
    simulated = np.interp(time, data[:, 0], data[:, 1])

    peak = np.max(expected)
    assert np.max(simulated) == pytest.approx(peak, rel=0.03, abs=0)
    assert abs(time[np.argmax(simulated)] - time[np.argmax(expected)]) <= 2e-12
    assert np.max(np.abs(simulated - expected)) < 0.01 * peak

    # the cursor must come after the trace's delay, about 1.1 ns long and 0.5 ns short
    delay = time[np.argmax(expected)] - 100e-12 - UI / 2
    assert delay == pytest.approx({"long": 1.1e-9, "short": 0.53e-9}[length], rel=0.15, abs=0)


def test_model_matches_ngspice_ac(tmp_path, spice_env):
    frequencies = [1e8, 1e9, 8e9, 2e10]
    analysis = "\n".join(f"ac lin 1 {f:g} {f:g}\nlet sdd21 = 2*(v(outp)-v(outn))\nwrdata out{k}.txt sdd21"
                         for k, f in enumerate(frequencies))
    for length in channel.LENGTH_FILES:
        run_folder = tmp_path / length
        run_folder.mkdir()
        run_ngspice(channel_deck(length, analysis, ("dc 0 ac 0.5", "dc 0 ac -0.5")), run_folder, spice_env)
        model = channel.channel(length, frequencies).s[:, 1, 0]
        for k, expected in enumerate(model):
            row = np.loadtxt(run_folder / f"out{k}.txt", skiprows=1)
            simulated = complex(row[1], row[2])
            assert abs(simulated - expected) < 1e-3 * abs(expected), (length, frequencies[k])


def test_section_follows_skin_and_dielectric_laws():
    frequency = np.logspace(8, np.log10(2e10), 60)
    abcd = channel.section_abcd(frequency)
    series = abcd[:, 0, 2]
    shunt = abcd[:, 2, 0]
    assert np.allclose(abcd[:, 1, 3], series) and np.allclose(abcd[:, 3, 1], shunt)

    r_dc = channel.read_netlist([channel.CHANNEL_DIR / "section.sp"])["channel_section"].params["r_dc"]
    skin = (series.real - r_dc) / np.sqrt(frequency)
    assert skin.max() / skin.min() < 1.12
    dielectric = shunt.real / frequency
    assert dielectric.max() / dielectric.min() < 1.12


@pytest.fixture
def channel_copy(tmp_path):
    folder = tmp_path / "channel"
    shutil.copytree(channel.CHANNEL_DIR, folder)
    return folder


def test_copy_reads_like_the_original(channel_copy):
    assert channel.loss_db("long", 8e9, channel_copy) == pytest.approx(channel.loss_db("long", 8e9))


def test_missing_section_fails(channel_copy):
    (channel_copy / "section.sp").unlink()
    with pytest.raises(channel.ChannelNetlistError, match="section.sp: channel netlist not found"):
        channel.channel("long", [8e9], channel_copy)


@pytest.mark.parametrize("old, new, message", [
    ("r_skin1=74.4m", "r_skin1=74.4x", "is not a number"),
    ("{r_dielectric2}", "{r_dielectrc2}", "parameter 'r_dielectrc2' is not defined"),
    (".ends channel_section", "", "is defined twice|misplaced"),
    ("Cline_p outp 0 {c_line}", "Cline_p outp 0", "cannot read"),
    ("Lext_n inn n_ext {l_external}", "Lext_n inn n_ext -{l_external}", "is not a number"),
])
def test_garbled_section_fails(channel_copy, old, new, message):
    section = channel_copy / "section.sp"
    text = section.read_text()
    assert old in text
    section.write_text(text.replace(old, new, 1))
    with pytest.raises(channel.ChannelNetlistError, match=message):
        channel.channel("long", [8e9], channel_copy)


def test_truncated_section_fails(channel_copy):
    section = channel_copy / "section.sp"
    text = section.read_text()
    section.write_text(text[: len(text) // 2])
    with pytest.raises(channel.ChannelNetlistError, match="section.sp"):
        channel.channel("short", [8e9], channel_copy)


def test_broken_chain_fails(channel_copy):
    long = channel_copy / "long.sp"
    long.write_text(long.read_text().replace("X5 p4 n4 p5 n5", "X5 p4 n4 q5 n5", 1))
    with pytest.raises(channel.ChannelNetlistError, match="chain breaks"):
        channel.channel("long", [8e9], channel_copy)


def test_frequency_must_be_positive():
    with pytest.raises(ValueError, match="positive"):
        channel.channel("short", [0.0, 8e9])
