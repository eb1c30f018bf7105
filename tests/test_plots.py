"""Datasheet plots: table readers and PNG output."""

import os

import pytest

from nitrow import plots

ROOT = os.path.join(os.path.dirname(__file__), "..")
LIMITS = os.path.join(ROOT, "signoff", "nitrow.limits.toml")
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"

ENERGY_LINE = ("energy tt: energy_array_pj=0.0001, energy_bitline_precharge_pj=0.8765, "
               "energy_rest_pj=-0, energy_sense_amplifiers_pj=0.9572, read_energy_pj=1.8338\n")


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


@pytest.fixture
def limits():
    return plots.read_limits(LIMITS)


@pytest.fixture
def corners(limits):
    return plots.corners(limits)


# SAE delay table

def sae_table(corners, extra="", skip=None):
    """Delay of each corner at its own temperature: 100 ps per code above a
    base of 300 ps plus 10 ps for each corner in the order given."""
    lines = ["corner,temp_c,code,sae_delay_ns"]
    for index, (name, entry) in enumerate(corners.items()):
        for code in plots.CODES:
            if (name, code) != skip:
                lines.append(f"{name},{entry['temp']},{code},{(300 + 10 * index + 100 * code) / 1e3}")
    return "\n".join(lines) + "\n" + extra


def test_sae_delay_known_answer(tmp_path, corners):
    path = write(tmp_path / "sae_delay.csv", sae_table(corners))
    delays = plots.read_sae_delays(path, corners)
    assert list(delays) == ["tt", "ss", "ff", "sf", "fs"]
    assert delays["tt"] == pytest.approx([300 + 100 * code for code in plots.CODES])
    assert delays["ss"][7] == pytest.approx(1010)


@pytest.mark.parametrize("first", [True, False])
def test_sae_delay_takes_own_temperature_in_either_order(tmp_path, corners, first):
    other = "".join(f"ss,27,{code},9.9\n" for code in plots.CODES)
    text = sae_table(corners)
    if first:
        header, body = text.split("\n", 1)
        text = header + "\n" + other + body
    else:
        text += other
    delays = plots.read_sae_delays(write(tmp_path / "sae_delay.csv", text), corners)
    assert delays["ss"][0] == pytest.approx(310)


def test_sae_delay_missing_code_fails(tmp_path, corners):
    path = write(tmp_path / "sae_delay.csv", sae_table(corners, skip=("ff", 3)))
    with pytest.raises(plots.PlotInputError, match="ff at 105 C has no code 3"):
        plots.read_sae_delays(path, corners)


@pytest.mark.parametrize("extra, message", [
    ("tt,27,2,0.5\n", "given twice"),
    ("tt,27,8,0.5\n", "outside 0 to 7"),
    ("nokit,27,1,0.5\n", "unknown corner"),
    ("tt,27,1,0.5ns\n", "not a number"),
    ("tt,27,1,nan\n", "not a finite"),
    ("tt,27\n", "wrong number of fields"),
])
def test_sae_delay_garbled_line_fails(tmp_path, corners, extra, message):
    skip = None if "twice" in message else ("tt", 1)
    path = write(tmp_path / "sae_delay.csv", sae_table(corners, extra=extra, skip=skip))
    with pytest.raises(plots.PlotInputError, match=message):
        plots.read_sae_delays(path, corners)


def test_sae_delay_missing_file_or_column_fails(tmp_path, corners):
    with pytest.raises(plots.PlotInputError, match="no such file"):
        plots.read_sae_delays(str(tmp_path / "none.csv"), corners)
    path = write(tmp_path / "sae_delay.csv", "corner,temp_c,code,delay_ns\ntt,27,0,0.3\n")
    with pytest.raises(plots.PlotInputError, match="no column sae_delay_ns"):
        plots.read_sae_delays(path, corners)


# Access against temperature

ACCESS_HEADER = "corner,temp_c,model_access_ns,transistor_access_ns,error_pct\n"


def test_access_temperature_known_answer(tmp_path):
    path = write(tmp_path / "access.csv", ACCESS_HEADER + "ss,105,2.4,,\nss,-40,2.5,2.6,-3.8\n"
                 "tt,27,1.6,1.7,-5.9\nss,27,2.3,2.2,4.5\n")
    assert plots.read_access_temperature(path) == [(-40, 2.5, 2.6), (27, 2.3, 2.2), (105, 2.4, None)]


@pytest.mark.parametrize("body, message", [
    ("ss,-40,2.5,2.6,0\nss,27,2.3,2.2,0\n", "no run at 105 C"),
    ("ss,-40,2.5,2.6,0\nss,27,2.3,2.2,0\nss,105,two,2.2,0\n", "not a number"),
    ("ss,-40,2.5,2.6,0\nss,27,2.3,2.2,0\nss,105,2.4,2..2,0\n", "not a number"),
    ("ss,-40,2.5,2.6,0\nss,27,2.3,2.2,0\nss,105,2.4,2.2,0\nss,27,2.3,2.2,0\n", "given twice"),
])
def test_access_temperature_garbled_or_missing_fails(tmp_path, body, message):
    path = write(tmp_path / "access.csv", ACCESS_HEADER + body)
    with pytest.raises(plots.PlotInputError, match=message):
        plots.read_access_temperature(path)


def test_access_temperature_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="no such file"):
        plots.read_access_temperature(str(tmp_path / "none.csv"))


# Samples of a signoff run

def sample_run(folder, corners, counts=None, where="{corner}, sigma of {count} samples"):
    """values.csv of sa_offset_sigma and the offset logs of every corner.
    Sample k at corner index i prints an offset of (i + 1) * k mV, negative
    for odd k."""
    counts = counts or {}
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(corners):
        count = counts.get(corner, 12)
        lines.append(f'sa_offset_sigma,"{where.format(corner=corner, count=count)}",'
                     f"{index + 1}.5,mV,schematic")
        for sample in range(1, count + 1):
            write(os.path.join(folder, "offset", f"{corner}_sample_{sample}", "run.log"),
                  f"No. of Data Rows : 414\noffset_repeat_mv = -99\nrepeat_diff_mv = 0\n"
                  f"offset_mv = {(index + 1) * sample * (-1) ** sample:.9e}\n")
    return write(os.path.join(folder, "values.csv"), "\n".join(lines) + "\n")


def test_samples_known_answer_in_sample_order(tmp_path, limits):
    values = sample_run(str(tmp_path / "spec"), plots.corners(limits))
    rows = plots.read_samples(values, limits, *plots.OFFSET)
    assert list(rows) == ["tt", "ss", "ff", "sf", "fs"]
    assert rows["tt"]["samples"] == pytest.approx([k * (-1) ** k for k in range(1, 13)])
    assert rows["ss"]["samples"][9:] == pytest.approx([20, -22, 24])
    assert rows["fs"]["result"] == pytest.approx(5.5)
    assert rows["ff"]["netlist"] == "schematic"


def test_samples_count_from_limits_when_not_stated(tmp_path, limits):
    counts = {corner: 50 for corner in plots.corners(limits)}
    values = sample_run(str(tmp_path / "spec"), plots.corners(limits), counts, where="{corner}")
    rows = plots.read_samples(values, limits, *plots.OFFSET)
    assert len(rows["sf"]["samples"]) == 50


def test_samples_missing_log_fails(tmp_path, limits):
    folder = str(tmp_path / "spec")
    values = sample_run(folder, plots.corners(limits))
    os.remove(os.path.join(folder, "offset", "ff_sample_11", "run.log"))
    with pytest.raises(plots.PlotInputError, match="ff_sample_11.*no such file"):
        plots.read_samples(values, limits, *plots.OFFSET)


@pytest.mark.parametrize("log, message", [
    ("offset_mv = 1.2e+00\noffset_mv = 1.3e+00\n", "printed 2 times"),
    ("offset_repeat_mv = 1.2\n", "printed 0 times"),
    ("offset_mv = 1.2e+0x\n", "not a number"),
])
def test_samples_garbled_log_fails(tmp_path, limits, log, message):
    folder = str(tmp_path / "spec")
    values = sample_run(folder, plots.corners(limits))
    write(os.path.join(folder, "offset", "sf_sample_3", "run.log"), log)
    with pytest.raises(plots.PlotInputError, match=message):
        plots.read_samples(values, limits, *plots.OFFSET)


def test_samples_missing_corner_or_file_fails(tmp_path, limits):
    corners = [name for name in plots.corners(limits) if name != "sf"]
    values = sample_run(str(tmp_path / "spec"), corners)
    with pytest.raises(plots.PlotInputError, match="no sa_offset_sigma at sf"):
        plots.read_samples(values, limits, *plots.OFFSET)
    with pytest.raises(plots.PlotInputError, match="no bitline_split at tt, ss, ff, sf, fs"):
        plots.read_samples(values, limits, *plots.SPLIT)
    with pytest.raises(plots.PlotInputError, match="no such file"):
        plots.read_samples(str(tmp_path / "none.csv"), limits, *plots.OFFSET)


def test_samples_garbled_result_fails(tmp_path, limits):
    values = sample_run(str(tmp_path / "spec"), plots.corners(limits))
    with open(values, "a") as handle:
        handle.write('sa_offset_sigma,"tt, sigma of 12 samples",8.1,mV,schematic\n')
    with pytest.raises(plots.PlotInputError, match="given twice"):
        plots.read_samples(values, limits, *plots.OFFSET)
    with open(values) as handle:
        text = handle.read().replace("3.5,mV", "3.5 mV,mV")
    write(values, text)
    with pytest.raises(plots.PlotInputError, match="not a number"):
        plots.read_samples(values, limits, *plots.OFFSET)


# Energy figures

def test_energy_known_answer(tmp_path):
    path = write(tmp_path / "figures.txt", "== energy bench\n" + ENERGY_LINE + "Not a sign-off.\n")
    corner, parts, total = plots.read_energy(path)
    assert corner == "tt"
    assert total == pytest.approx(1.8338)
    assert parts == pytest.approx({"array": 0.0001, "bitline_precharge": 0.8765, "rest": 0.0,
                                   "sense_amplifiers": 0.9572})


@pytest.mark.parametrize("text, message", [
    (ENERGY_LINE.replace("=0.9572", "=0.95x2"), "not a number"),
    (ENERGY_LINE.replace("=0.9572", "=1.9572"), "add up to"),
    (ENERGY_LINE.replace(", read_energy_pj=1.8338", ""), "no read_energy_pj"),
    (ENERGY_LINE.replace("energy_rest_pj=-0", "energy_rest_pj"), "garbled figure"),
    (ENERGY_LINE + ENERGY_LINE, "2 lines"),
    ("Not a sign-off.\n", "0 lines"),
])
def test_energy_garbled_fails(tmp_path, text, message):
    path = write(tmp_path / "figures.txt", text)
    with pytest.raises(plots.PlotInputError, match=message):
        plots.read_energy(path)


def test_energy_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="no such file"):
        plots.read_energy(str(tmp_path / "figures.txt"))


def test_energy_bars_order_and_small_blocks():
    bars = plots.energy_bars({"detector": 0.05, "array": 0.0001, "sense_amplifiers": 0.96,
                              "rest": -0.0002, "bitline_precharge": 0.88})
    assert [label for label, _ in bars] == ["Other blocks, each under 0.01 pJ", "Detector",
                                            "Bitline precharge", "Sense amplifiers"]
    assert bars[0][1] == pytest.approx(-0.0001)


# Whole plots

def is_png(path):
    with open(path, "rb") as handle:
        return handle.read(8) == PNG_MAGIC and os.path.getsize(path) < 100 * 1024


def test_main_writes_every_plot(tmp_path, limits):
    corners = plots.corners(limits)
    model = tmp_path / "model"
    write(model / "sae_delay.csv", sae_table(corners))
    write(model / "access_temperature.csv", ACCESS_HEADER + "ss,-40,2.5,2.6,0\nss,27,2.3,,\n"
          "ss,105,2.4,2.2,0\n")
    spec = str(tmp_path / "spec")
    values = sample_run(spec, corners)
    with open(values, "a") as handle:
        for corner in corners:
            handle.write(f'bitline_split,"{corner}, worst of 3 samples",1400,mV,extracted\n')
            for sample in range(1, 4):
                write(os.path.join(spec, "sense", f"{corner}_sample_{sample}", "run.log"),
                      f"split_mv            =  1.{sample}0000e+03\n")
    energy = write(tmp_path / "figures.txt", ENERGY_LINE)
    output = tmp_path / "doc"
    assert plots.main(["--model", str(model), "--values", values, "--energy", energy,
                       "--limits", LIMITS, str(output)]) == 0
    for name in plots.PLOTS:
        assert is_png(output / f"{name}.png")


def test_main_fails_on_missing_tables_but_makes_the_rest(tmp_path):
    energy = write(tmp_path / "figures.txt", ENERGY_LINE)
    output = tmp_path / "doc"
    assert plots.main(["--model", str(tmp_path / "none"), "--values", str(tmp_path / "none.csv"),
                       "--energy", energy, "--limits", LIMITS, str(output)]) == 1
    assert is_png(output / "read_energy.png")
    assert not os.path.exists(output / "sae_delay.png")
