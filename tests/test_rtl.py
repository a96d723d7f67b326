import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vinsco import fixed

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def simulate(bench, tmp_path, *plusargs):
    assert RTL, "no RTL sources"
    image = tmp_path / f"{bench}.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCHES / f"{bench}.sv"),
                            *map(str, RTL)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    assert len(found) == 1, f"{name} missing from bench output:\n{output}"
    return int(found[0])


@pytest.mark.parametrize("bench", ["tb_encoder", "tb_accumulator", "tb_modulus", "tb_fine"])
def test_self_checking(bench, tmp_path):
    output = simulate(bench, tmp_path)
    assert "FAIL" not in output, output
    assert figure(output, "errors") == 0, output
    assert figure(output, "checks") > 0


def test_reset_leaves_no_unknown_output(tmp_path):
    output = simulate("tb_reset", tmp_path)
    assert figure(output, "unknowns") == 0, output
    assert figure(output, "checks") >= 40


# reference checks

def test_reference_encoder():
    assert fixed.encode(0) == 0
    assert fixed.encode(0xFFFF) == 16
    assert fixed.encode(0xFFFFFFFF) == 31
    assert fixed.encode(0x7FFFFFFF) == 31
    assert fixed.encode(0xFFFF0000) == 0
    assert fixed.encode(0x0000FFFC) == 14
    with pytest.raises(ValueError):
        fixed.encode(1 << 32)
    with pytest.raises(ValueError):
        fixed.encode(-1)


def test_reference_arithmetic():
    # code 20, setpoint 8, K 16 at r = 1/2: e = 20 - 8 - 8 = 4 LSB, phi = 4/16 period
    kr = fixed.residue_term(16 << 8, 1 << 19)
    assert kr == 8 << 8
    e, phi = fixed.phase_error(20, 8 << 8, kr, 1 << 12)
    assert e == 4 << 8
    assert phi == 1 << 14
    # fb early gives a negative error
    e, phi = fixed.phase_error(2, 8 << 8, kr, 1 << 12)
    assert e == -(14 << 8)
    assert phi == -(14 << 12)
    # a positive error lowers the fine code
    _, tune = fixed.pi_step(0, phi=1 << 14, kp=1 << 15, ki=0, loop_en=True, hold=False)
    assert fixed.fine_code(tune, 100 << 7, 128, True) == 128 - 13
    assert fixed.residue(0) == 1 << 20
    assert fixed.residue((1 << 20) - 1) == 1
    with pytest.raises(ValueError):
        fixed.residue(1 << 20)
    assert [fixed.divider_setting(m) for m in (8, 15, 16, 31)] == [(1, 0), (1, 7), (0, 0), (0, 15)]
    with pytest.raises(ValueError):
        fixed.divider_setting(7)


# bit-exact comparison of the whole loop

def clean_word(rng):
    n = rng.randint(0, 32)
    word = (1 << n) - 1
    roll = rng.random()
    if roll < 0.15 and 2 <= n <= 30:
        word = word & ~(1 << (n - 2)) | (1 << n)
    elif roll < 0.20:
        word = rng.getrandbits(32)
    elif roll < 0.23:
        word = ((1 << 32) - 1) ^ word
    return word


def nominal_segment(rng, cycles):
    k = rng.uniform(6, 28)
    params = dict(
        fcw=(rng.randint(15, 24) << 20) | rng.getrandbits(20),
        setpoint=round((32 - k) / 2 * 256),
        k_gain=round(k * 256),
        k_inv=round(65536 / k),
        kp=round(0.17 * 65536),
        ki=round(0.005 * 65536),
        g_inv=round(rng.uniform(20, 500) * 128),
        fine_center=rng.randint(0, 256),
        loop_en=1,
        dither_en=rng.randint(0, 1),
    )
    return [dict(params, word=clean_word(rng)) for _ in range(cycles)]


def extreme_segment(rng, cycles):
    rows = []
    for _ in range(cycles):
        rows.append(dict(
            word=clean_word(rng),
            fcw=rng.getrandbits(25),
            setpoint=rng.choice([0, 8191, rng.getrandbits(13)]),
            k_gain=rng.choice([0, 8191, rng.getrandbits(13)]),
            k_inv=rng.choice([0, 65535, rng.getrandbits(16)]),
            kp=rng.getrandbits(16),
            ki=rng.choice([65535, rng.getrandbits(16)]),
            g_inv=rng.choice([0, 65535, rng.getrandbits(16)]),
            fine_center=rng.getrandbits(9),
            loop_en=int(rng.random() < 0.9),
            dither_en=rng.randint(0, 1),
        ))
    return rows


def vector_line(row):
    return (f"{row['word']:08x} {row['fcw']:07x} {row['setpoint']:04x} {row['k_gain']:04x} {row['k_inv']:04x} "
            f"{row['kp']:04x} {row['ki']:04x} {row['g_inv']:04x} {row['fine_center']:03x} "
            f"{row['loop_en']} {row['dither_en']}\n")


def test_loop_matches_reference(tmp_path):
    rng = random.Random(20260)
    rows = []
    for _ in range(6):
        rows += nominal_segment(rng, 600)
    rows += extreme_segment(rng, 1500)
    rows += nominal_segment(rng, 600)
    vectors = tmp_path / "vectors.txt"
    results = tmp_path / "results.txt"
    vectors.write_text("".join(vector_line(row) for row in rows))
    simulate("tb_loop_vectors", tmp_path, f"+vectors={vectors}", f"+results={results}")
    lines = results.read_text().split()
    assert len(lines) == 8 * len(rows), "bench stopped early"

    loop = fixed.Loop()
    saturated = {"integ": 0, "fine_low": 0, "fine_high": 0, "held": 0}
    for m, row in enumerate(rows):
        loop.step(row["word"], row["fcw"], row["setpoint"], row["k_gain"], row["k_inv"], row["kp"], row["ki"],
                  row["g_inv"], row["fine_center"], row["loop_en"], row["dither_en"])
        ext, p = fixed.divider_setting(loop.modulus)
        expected = [loop.code, loop.e, loop.integ, loop.fine_code, loop.modulus, ext, p,
                    fixed.thermometer(loop.fine_code)]
        got = [int(v) for v in lines[8 * m:8 * m + 7]] + [int(lines[8 * m + 7], 16)]
        assert got == expected, f"cycle {m}: rtl {got[:7]} reference {expected[:7]}"
        saturated["integ"] += abs(loop.integ) >= (1 << 36) - 1
        saturated["fine_low"] += loop.fine_code == 0
        saturated["fine_high"] += loop.fine_code == 256
        saturated["held"] += loop.code in (0, 31)
    # the vectors must reach every saturation
    assert all(count > 0 for count in saturated.values()), saturated


def test_residue_comes_from_three_updates_back(tmp_path):
    # dither off, constant word and gains: e(m) = code - setpoint - K (2^20 - acc after edge m-3) / 2^20
    k_gain, setpoint, frac = 5000, 1500, 300_001
    base = dict(fcw=(18 << 20) | frac, setpoint=setpoint, k_gain=k_gain, k_inv=3000, kp=0, ki=0, g_inv=0,
                fine_center=128, loop_en=1, dither_en=0)
    rng = random.Random(7)
    rows = [dict(base, word=(1 << rng.randint(1, 30)) - 1) for _ in range(200)]
    vectors = tmp_path / "vectors.txt"
    results = tmp_path / "results.txt"
    vectors.write_text("".join(vector_line(row) for row in rows))
    simulate("tb_loop_vectors", tmp_path, f"+vectors={vectors}", f"+results={results}")
    lines = results.read_text().splitlines()
    assert len(lines) == len(rows)
    after = [(frac * (m + 1)) % (1 << 20) for m in range(len(rows))]
    for m in range(3, len(rows)):
        code, e = (int(v) for v in lines[m].split()[:2])
        r = ((1 << 20) - after[m - 3]) / (1 << 20)
        assert code == bin(rows[m]["word"]).count("1")
        assert abs(e / 256 - (code - setpoint / 256 - k_gain / 256 * r)) <= 0.5 / 256, m


def test_loop_corrects_phase_in_the_right_direction(tmp_path):
    # fb late by 6 LSB against the setpoint at r = 1 with nominal gains: the fine code must fall
    k = 16
    base = dict(fcw=20 << 20, setpoint=8 << 8, k_gain=k << 8, k_inv=65536 // k, kp=round(0.17 * 65536),
                ki=round(0.005 * 65536), g_inv=100 << 7, fine_center=128, loop_en=1, dither_en=0)
    late = [dict(base, word=(1 << (8 + k + 6)) - 1) for _ in range(4)]
    early = [dict(base, word=(1 << (8 + k - 6)) - 1) for _ in range(4)]
    vectors = tmp_path / "vectors.txt"
    results = tmp_path / "results.txt"
    vectors.write_text("".join(vector_line(row) for row in late + early))
    simulate("tb_loop_vectors", tmp_path, f"+vectors={vectors}", f"+results={results}")
    fine_codes = [int(line.split()[3]) for line in results.read_text().splitlines()]
    assert len(fine_codes) == 8
    assert all(code < 128 for code in fine_codes[1:4]), fine_codes
    assert all(code > 128 for code in fine_codes[5:8]), fine_codes


def test_synthesis(tmp_path):
    log = tmp_path / "yosys.log"
    sources = " ".join(str(path) for path in RTL)
    run = subprocess.run([tool("yosys"), "-l", str(log), "-p",
                          f"read_slang {sources}; synth -top vinsco_loop; stat"],
                         capture_output=True, text=True, timeout=1200)
    text = log.read_text() if log.exists() else run.stdout + run.stderr
    assert run.returncode == 0, text[-4000:]
    assert not re.search(r"(?i)\berror\b", text.replace("0 errors", "")), text[-4000:]
    assert not re.search(r"(?i)latch inferred|\$_?dlatch", text), "latch inferred"
    cells = re.findall(r"^\s+(\d+) cells$", text, re.M)
    assert cells and int(cells[-1]) > 0, text[-4000:]
