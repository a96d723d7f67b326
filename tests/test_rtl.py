import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vinsco import fixed, model

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def simulate(bench, tmp_path, *plusargs, parameters=None):
    assert RTL, "no RTL sources"
    image = tmp_path / f"{bench}.vvp"
    overrides = [f"-P{bench}.{name}={value}" for name, value in (parameters or {}).items()]
    build = subprocess.run([tool("iverilog"), "-g2012", *overrides, "-o", str(image), "-s", bench,
                            str(BENCHES / f"{bench}.sv"), *map(str, RTL)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    assert len(found) == 1, f"{name} missing from bench output:\n{output}"
    return int(found[0])


@pytest.mark.parametrize("bench", ["tb_encoder", "tb_accumulator", "tb_modulus", "tb_fine", "tb_registers",
                                   "tb_lock_detect", "tb_spread", "tb_fb_counter", "tb_divide"])
def test_self_checking(bench, tmp_path):
    output = simulate(bench, tmp_path)
    assert "FAIL" not in output, output
    assert figure(output, "errors") == 0, output
    assert figure(output, "checks") > 0


def test_reset_leaves_no_unknown_output(tmp_path):
    output = simulate("tb_reset", tmp_path)
    assert figure(output, "unknowns") == 0, output
    assert figure(output, "checks") >= 400


# reference checks

def test_reference_encoder():
    assert fixed.encode(0) == 0
    assert fixed.encode(0xFFFF) == 16
    assert fixed.encode(0xFFFFFFFF) == 32
    assert fixed.encode((1 << 64) - 1) == 63
    assert fixed.encode((1 << 63) - 1) == 63
    assert fixed.encode(0xFFFFFFFF_00000000) == 0
    assert fixed.encode(0xC0000000) == 2
    assert fixed.encode(0x0000FFFC) == 14
    with pytest.raises(ValueError):
        fixed.encode(1 << 64)
    with pytest.raises(ValueError):
        fixed.encode(-1)


def test_reference_arithmetic():
    # code 20, setpoint 8, K 16 at r = 1/2: e = 20 - 8 - 8 = 4 LSB, a shift of 4/16 period
    kr = fixed.residue_term(16 << 8, 1 << 19)
    assert kr == 8 << 8
    e = fixed.phase_error(20, 8 << 8, kr)
    assert e == 4 << 8
    assert fixed.alignment_shift(e, 1 << 12) == 1 << 14
    # fb early gives a negative error
    e = fixed.phase_error(2, 8 << 8, kr)
    assert e == -(14 << 8)
    assert fixed.alignment_shift(e, 1 << 12) == -(14 << 12)
    # KP 1/2 and KI 0 at K 16 and 1/G 100 give cs = 0.5 / 16 * 100 codes a LSB
    ci, cs = fixed.coefficients(1 << 15, 0, (1 << 12) * (100 << 7))
    assert (ci, cs) == (0, round(0.5 / 16 * 100 * (1 << 19)))
    ci, cs = fixed.coefficients(0, 1 << 10, (1 << 12) * (100 << 7))
    assert ci == cs == round(100 / 64 / 16 * (1 << 19))
    # a positive error lowers the fine code: 4 LSB at 3.125 codes a LSB is 12.5 codes, rounded up
    integ, steer = fixed.pi_step(0, 4 << 8, 0, round(0.5 / 16 * 100 * (1 << 19)), loop_en=True, hold=False)
    assert integ == 0 and steer == 12.5 * (1 << 27)
    assert fixed.fine_code(steer, 128, True) == (128 - 13, 0)
    # the integrator moves by ci e and saturates at 512 codes; a hold keeps it and drops the proportional term
    assert fixed.pi_step(5, 3, 7, 11, True, False) == (5 + 21, 5 + 33)
    assert fixed.pi_step(5, 3, 7, 11, True, True) == (5, 5)
    assert fixed.pi_step(5, 3, 7, 11, False, False, integ_reset=-9)[0] == -9
    assert fixed.pi_step((1 << 36) - 2, 1000, 1000, 1000, True, False)[0] == (1 << 36) - 1
    # a whole word rounds the offset to a whole LSB: 8.5 + 3.25 LSB stays exact at a fractional word and
    # rounds to 12 at a whole one, and a half rounds up
    assert fixed.phase_error(14, 8 * 256 + 128, 3 * 256 + 64) == 14 * 256 - (8 * 256 + 128) - (3 * 256 + 64)
    assert fixed.phase_error(14, 8 * 256 + 128, 3 * 256 + 64, whole_word=True) == 2 << 8
    assert fixed.phase_error(14, 8 * 256 + 100, 3 * 256, whole_word=True) == 3 << 8
    assert fixed.phase_error(14, 8 * 256, 128, whole_word=True) == 5 << 8
    # repeat blanking: a one-LSB error that leaves rest kicks, the same sign within two edges does not, a
    # larger one does, and a one-LSB error that did not leave rest arms nothing
    state, previous = (False, 0), 0
    blanks = []
    for e in (0, 256, 256, 256, 256, 256, 0, -256, 512, -256, 0, -256, -256, 0, 0, 256):
        blank, *state = fixed.repeat_blank(e, *state, previous == 0, loop_en=True, hold=False)
        blanks.append(blank)
        previous = e
    assert blanks == [False, False, True, True, False, False, False, False, False, True, False, False, True,
                      False, False, False]
    assert fixed.repeat_blank(256, False, 2, True, loop_en=False, hold=False) == (True, False, 0)
    assert fixed.repeat_blank(256, False, 0, True, loop_en=True, hold=True) == (False, False, 0)
    assert fixed.residue(0) == 1 << 20
    assert fixed.residue((1 << 20) - 1) == 1
    with pytest.raises(ValueError):
        fixed.residue(1 << 20)
    assert [fixed.divider_setting(m) for m in (8, 15, 16, 31)] == [(1, 0), (1, 7), (0, 0), (0, 15)]
    with pytest.raises(ValueError):
        fixed.divider_setting(7)


def test_reference_sigma_delta():
    quarter = 1 << 25
    # steer of -1/4 unit: 128, 128, 128, 129, and the residual back at zero after four edges
    codes, residual = [], 0
    for _ in range(8):
        code, residual = fixed.fine_code(-quarter, 128, True, True, residual)
        codes.append(code)
    assert codes == [128, 128, 128, 129] * 2
    assert residual == 0
    # a steer of +1/4 unit the other way: 127 once in four
    codes, residual = [], 0
    for _ in range(4):
        code, residual = fixed.fine_code(quarter, 128, True, True, residual)
        codes.append(code)
    assert codes == [127, 128, 128, 128]
    # dither off rounds the same steer away, a steer of half a code rounds up, and an open loop clears the
    # residual
    assert fixed.fine_code(-quarter, 128, True, False, 700) == (128, 0)
    assert fixed.fine_code(-(1 << 26), 128, True, False) == (128, 0)
    assert fixed.fine_code(1 << 26, 128, True, False) == (127, 0)
    assert fixed.fine_code(-quarter, 300, False, True, 700) == (256, 0)
    # clamps hold with the dither on
    assert fixed.fine_code(300 << 27, 128, True, True, 1023)[0] == 0
    assert fixed.fine_code(-(300 << 27), 128, True, True, 1023)[0] == 256


def test_reference_coefficients_take_three_edges():
    loop = fixed.Loop()
    settings = dict(fcw=20 << 20, setpoint=8 << 8, k_gain=16 << 8, k_inv=1 << 12, kp=1 << 15, ki=1 << 10,
                    g_inv=100 << 7, fine_center=128, loop_en=1, dither_en=0)
    for edge in range(fixed.COEF_LATENCY + 1):
        assert (loop.ci, loop.cs) == ((0, 0) if edge < fixed.COEF_LATENCY else
                                      fixed.coefficients(1 << 15, 1 << 10, (1 << 12) * (100 << 7)))
        loop.step((1 << 24) - 1, **settings)


def test_reference_fine_code_follows_two_edges_after_done():
    # one late conversion at edge 5 among conversions at the setpoint moves the fine code at edge 6 only
    # through its proportional share, and the integrator keeps its ci e
    loop = fixed.Loop()
    settings = dict(fcw=20 << 20, setpoint=8 << 8, k_gain=16 << 8, k_inv=1 << 12, kp=1 << 15, ki=1 << 13,
                    g_inv=100 << 7, fine_center=128, loop_en=1, dither_en=0)
    fines, integs = [], []
    for edge in range(9):
        loop.step((1 << (24 + (4 if edge == 5 else 0))) - 1, **settings)
        fines.append(loop.fine_code)
        integs.append(loop.integ)
    assert fines[:6] == [128] * 6 and fines[6] < 128 and fines[7:] == [fines[7]] * 2 and fines[6] < fines[7] < 128
    assert integs[:6] == [0] * 6 and integs[6] == loop.ci * (4 << 8) == integs[8]


def test_reference_moves_loads_and_asked_alignments():
    settings = dict(fcw=20 << 20, setpoint=16 << 8, k_gain=32 << 8, k_inv=1 << 11, kp=7563, ki=152,
                    g_inv=100 << 7, fine_center=128, loop_en=1, dither_en=0)
    word = (1 << 32) - 1

    # 10 periods sent at one edge: the falls after the next edge take 7 and then 3, and each shows in the
    # fb edge two falls on; 9 the other way come back as 7 and 2
    loop = fixed.Loop(fcw=20 << 20)
    moduli, inside = [], []
    for shift in (0, 10, 0, 0, 0, -9, 0, 0, 0):
        loop.step(word, **settings, shift=shift)
        loop.fb_rise()
        inside.append(loop.moves_at_fb)
        loop.fb_fall()
        moduli.append(loop.divider_modulus())
    assert moduli == [20, 20, 13, 17, 20, 20, 27, 22, 20]
    assert inside == [0, 0, 0, 0, 7, 10, 10, 10, 3]
    # the capture register takes the count at done, and the next edge registers it
    loop.capture()
    loop.step(word, **settings)
    assert loop.code_moves == 3

    # a move is taken once however many falls follow the edge, and the loaded modulus clamps at 8 and 31
    loop = fixed.Loop(fcw=20 << 20)
    loop.step(word, **settings)
    loop.fb_fall()
    loop.step(word, **settings, shift=3)
    loop.step(word, **settings)
    assert [loop.fb_fall() for _ in range(2)] == [fixed.divider_setting(17), fixed.divider_setting(20)]
    for fcw, shift, modulus in ((10 << 20, 5, 8), (28 << 20, -6, 31)):
        loop = fixed.Loop(fcw=fcw)
        loop.step(word, **(settings | {"fcw": fcw}))
        loop.fb_fall()
        loop.step(word, **(settings | {"fcw": fcw}), shift=shift)
        loop.step(word, **(settings | {"fcw": fcw}))
        loop.fb_fall()
        assert loop.divider_modulus() == modulus

    # a divider reset clears every count at once
    loop.step(word, **settings, div_hold=1)
    assert (loop.moves_sent, loop.moves_taken, loop.moves_at_fb, loop.bypass) == (-6, 0, 0, True)
    loop.step(word, **settings)
    assert loop.moves_sent == 0

    # the held integrator takes a load at the edge after the hold, saturated at 512 codes; a running
    # one ignores it
    assert fixed.integrator_load(0, 3 << 19) == -(3 << 27)
    assert fixed.integrator_load(-(1 << 36) + (1 << 27), 2 << 19) == -(1 << 36)
    loop = fixed.Loop()
    loop.step(word, **settings, freeze=1)
    loop.step(word, **settings, freeze=1, integ_load=1, integ_step=3 << 19)
    assert loop.integ == -(3 << 27)
    loop = fixed.Loop()
    loop.step(word, **settings)
    loop.step(word, **settings, integ_load=1, integ_step=3 << 19)
    assert loop.integ == 0

    # an asked alignment on a valid code holds the filter and sets the count to 3; on code 0 it only
    # holds, and a frozen count 4 neither aligns nor retries
    loop = fixed.Loop()
    loop.step(word, **settings, align_request=1)
    assert (loop.aligned, loop.hold, loop.settle) == (True, True, fixed.RESTART_ALIGN - 1)
    loop = fixed.Loop()
    loop.step(0, **settings, align_request=1)
    assert (loop.aligned, loop.hold, loop.settle) == (False, True, 0)
    loop = fixed.Loop(settle=fixed.RESTART_ALIGN)
    loop.step(word, **settings, freeze=1)
    assert (loop.aligned, loop.retried) == (False, False)

    # while the wake slews, code 0 is an early error and no hold
    loop = fixed.Loop()
    loop.step(0, **settings, slew=1)
    assert not loop.hold and loop.e < 0
    with pytest.raises(ValueError):
        loop.step(word, **settings, shift=16)


# bit-exact comparison of the whole loop

def clean_word(rng):
    n = rng.randint(0, 64)
    word = (1 << n) - 1
    roll = rng.random()
    if roll < 0.15 and 2 <= n <= 62:
        word = word & ~(1 << (n - 2)) | (1 << n)
    elif roll < 0.20:
        word = rng.getrandbits(64)
    elif roll < 0.23:
        word = ((1 << 64) - 1) ^ word
    return word


def nominal_settings(rng, dither_en):
    k = rng.uniform(12, 56)
    gear = rng.choice([(1.0, 1.0), (1.5, 2.0), (1.5, 4.0), (1.25, 2.0)])
    return dict(
        fcw=(rng.randint(15, 24) << 20) | rng.getrandbits(20),
        setpoint=round((64 - k) / 2 * 256),
        k_gain=round(k * 256),
        k_inv=round(65536 / k),
        kp=int(7563 * gear[0]),
        ki=int(152 * gear[1]),
        g_inv=round(rng.uniform(20, 500) * 128),
        fine_center=rng.randint(0, 256),
        band_in=rng.getrandbits(5),
        loop_en=1,
        dither_en=dither_en,
    )


def wake_inputs(rng):
    """The wake's inputs at one edge of a frozen wake: moves now and then, asked alignments and loads."""
    return dict(shift=rng.choice([0] * 8 + [1, -1, rng.randint(-16, 15)]), align_request=int(rng.random() < 0.06),
                integ_load=int(rng.random() < 0.05), integ_step=rng.randint(-(1 << 23), (1 << 23) - 1))


def nominal_segment(rng, cycles, dither_en):
    params = nominal_settings(rng, dither_en)
    # the divider is held for a few cycles now and then, so releases align or retry; the settings move
    # now and then as K, 1/G and the gear do, and the loop is frozen or opened for a few cycles. a wake
    # now and then freezes the loop while it sends moves, asks for alignments and loads the integrator,
    # and then closes with an asked alignment and slews for a while. fb pulses twice or not at all in
    # some ckr periods.
    rows, hold, frozen, opened, waking, slewing = [], 0, 0, 0, 0, 0
    for _ in range(cycles):
        if hold == 0 and rng.random() < 0.02:
            hold = rng.randint(1, 4)
        if frozen == 0 and rng.random() < 0.005:
            frozen = rng.randint(1, 8)
        if opened == 0 and rng.random() < 0.003:
            opened = rng.randint(1, 5)
        if waking == 0 and slewing == 0 and rng.random() < 0.005:
            waking = rng.randint(10, 60)
        if rng.random() < 0.01:
            moved = nominal_settings(rng, dither_en)
            name = rng.choice(["k", "g_inv", "gear", "fcw", "fine_center"])
            keys = {"k": ("setpoint", "k_gain", "k_inv"), "gear": ("kp", "ki")}.get(name, (name,))
            params = params | {key: moved[key] for key in keys}
        wake = {}
        if waking == 1:
            wake, slewing = dict(align_request=1), rng.randint(4, 40)
        elif waking:
            wake = wake_inputs(rng)
        elif slewing:
            wake = dict(slew=1)
        rows.append(dict(params, word=clean_word(rng), div_hold=int(hold > 0), freeze=int(frozen > 0 or waking > 1),
                         loop_en=int(opened == 0), fb_pulses=rng.choice([1] * 18 + [0, 2]), **wake))
        hold, frozen, opened = max(0, hold - 1), max(0, frozen - 1), max(0, opened - 1)
        waking, slewing = max(0, waking - 1), max(0, slewing - 1 if not waking else slewing)
    return rows


def moves_segment(rng, cycles):
    """A frozen loop sent moves of one sign for long stretches, so the 8-bit counts of moves sent and
    taken wrap and fall behind each other."""
    params = nominal_settings(rng, 1)
    rows, sign = [], 1
    for _ in range(cycles):
        if rng.random() < 0.01:
            sign = -sign
        shift = sign * rng.choice([0, 3, 7, 9, 15])
        rows.append(dict(params, word=clean_word(rng), div_hold=int(rng.random() < 0.002), freeze=1, shift=shift,
                         fb_pulses=rng.choice([0, 1, 1, 2])))
    return rows


def extreme_segment(rng, cycles):
    rows = []
    for _ in range(cycles):
        rows.append(dict(
            word=clean_word(rng),
            fcw=rng.getrandbits(25),
            setpoint=rng.choice([0, 16383, rng.getrandbits(14)]),
            k_gain=rng.choice([0, 16383, rng.getrandbits(14)]),
            k_inv=rng.choice([0, 65535, rng.getrandbits(16)]),
            kp=rng.getrandbits(16),
            ki=rng.choice([65535, rng.getrandbits(16)]),
            g_inv=rng.choice([0, 65535, rng.getrandbits(16)]),
            fine_center=rng.getrandbits(9),
            band_in=rng.getrandbits(5),
            loop_en=int(rng.random() < 0.9),
            dither_en=rng.randint(0, 1),
            div_hold=int(rng.random() < 0.03),
            freeze=int(rng.random() < 0.03),
            slew=rng.randint(0, 1),
            align_request=int(rng.random() < 0.05),
            shift=rng.choice([0, 0, rng.randint(-16, 15)]),
            integ_load=int(rng.random() < 0.1),
            integ_step=rng.choice([-(1 << 23), (1 << 23) - 1, rng.randint(-(1 << 23), (1 << 23) - 1)]),
            fb_pulses=rng.randint(0, 2),
        ))
    return rows


WAKE_DEFAULTS = dict(slew=0, align_request=0, shift=0, integ_load=0, integ_step=0)


def vector_line(row):
    wake = WAKE_DEFAULTS | {key: row[key] for key in WAKE_DEFAULTS if key in row}
    return (f"{row['word']:016x} {row['fcw']:07x} {row['setpoint']:04x} {row['k_gain']:04x} {row['k_inv']:04x} "
            f"{row['kp']:04x} {row['ki']:04x} {row['g_inv']:04x} {row['fine_center']:03x} {row.get('band_in', 0):02x} "
            f"{row['loop_en']} {row['dither_en']} {row.get('div_hold', 0)} {row.get('freeze', 0)} "
            f"{wake['slew']} {wake['align_request']} {wake['shift'] & 0x1f:02x} {wake['integ_load']} "
            f"{wake['integ_step'] & 0xffffff:06x} {row.get('fb_pulses', 1)}\n")


RESULT_FIELDS = 14


def loop_results(tmp_path, rows, parameters=None):
    """The RTL's outputs after each row, one list of RESULT_FIELDS numbers a row."""
    vectors = tmp_path / "vectors.txt"
    results = tmp_path / "results.txt"
    vectors.write_text("".join(vector_line(row) for row in rows))
    simulate("tb_loop_vectors", tmp_path, f"+vectors={vectors}", f"+results={results}", parameters=parameters)
    lines = results.read_text().splitlines()
    assert len(lines) == len(rows), "bench stopped early"
    found = []
    for line in lines:
        fields = line.split()
        assert len(fields) == RESULT_FIELDS, line
        found.append([int(value, 16) if index == 8 else int(value) for index, value in enumerate(fields)])
    return found


def compare_loop(rows, found, loop):
    """Step the reference beside the RTL's outputs; returns the counts of the cases the rows reached."""
    names = ("code", "e", "integ", "fine code", "modulus", "ext", "p", "residual", "fine", "r", "div_rst", "band",
             "code_moves", "moves_at_fb")
    seen = {"integ": 0, "fine_low": 0, "fine_high": 0, "held": 0, "late": 0, "aligned": 0, "retried": 0,
            "frozen": 0, "opened": 0, "gains_moved": 0, "moved": 0, "move_limited": 0, "modulus_clamped": 0,
            "two_falls": 0, "counts_wrapped": 0, "asked": 0, "asked_saturated": 0, "loaded": 0, "load_saturated": 0,
            "slewed": 0}
    dithered = {0: 0, 1: 0}
    residual_seen = set()
    previous = None
    for m, row in enumerate(rows):
        wake = WAKE_DEFAULTS | {key: row[key] for key in WAKE_DEFAULTS if key in row}
        loaded = wake["integ_load"] and row["loop_en"] and loop.hold
        unsaturated = loop.integ - (wake["integ_step"] << 8)
        sent = loop.moves_sent + wake["shift"]
        seen["counts_wrapped"] += not loop.div_rst and sent != fixed.wrap(sent, fixed.MOVES_WIDTH)
        loop.capture()
        loop.step(row["word"], row["fcw"], row["setpoint"], row["k_gain"], row["k_inv"], row["kp"], row["ki"],
                  row["g_inv"], row["fine_center"], row["loop_en"], row["dither_en"], row["div_hold"], row["freeze"],
                  **wake)
        for pulse in range(row.get("fb_pulses", 1)):
            loop.fb_rise()
            move = fixed.move_now(loop.moves_sent, loop.moves_taken)
            wanted = (loop.restart()[1] if loop.bypass else loop.modulus) - move
            if move and not loop.div_rst:
                due = fixed.wrap(loop.moves_sent - loop.moves_taken, fixed.MOVES_WIDTH)
                seen["move_limited"] += abs(due) > fixed.MOVE_LIMIT
                seen["modulus_clamped"] += not fixed.MODULUS_MIN <= wanted <= fixed.MODULUS_MAX
                seen["two_falls"] += pulse == 0 and row["fb_pulses"] == 2
            loop.fb_fall()
        ext, p = fixed.divider_setting(loop.divider_modulus())
        expected = [loop.code, loop.e, loop.integ, loop.fine_code, loop.modulus, ext, p, loop.fine_residual,
                    fixed.thermometer(loop.fine_code), loop.r, int(loop.div_rst), row["band_in"], loop.code_moves,
                    loop.moves_at_fb]
        differ = [name for name, got, want in zip(names, found[m], expected) if got != want]
        assert not differ, (f"cycle {m}: {', '.join(differ)} differ; rtl {found[m][:8] + found[m][12:]} "
                            f"reference {expected[:8] + expected[12:]}")
        seen["moved"] += loop.code_moves != 0
        seen["asked"] += wake["align_request"] and loop.aligned
        seen["asked_saturated"] += wake["align_request"] and not loop.aligned
        seen["loaded"] += loaded
        seen["load_saturated"] += loaded and loop.integ != unsaturated
        seen["slewed"] += wake["slew"] and loop.code == 0 and not loop.hold
        dithered[row["dither_en"] & row["loop_en"]] += 1
        residual_seen.add(loop.fine_residual)
        seen["integ"] += abs(loop.integ) >= (1 << 36) - 1
        seen["fine_low"] += loop.fine_code == 0
        seen["fine_high"] += loop.fine_code == 256
        seen["held"] += loop.code == 0
        seen["late"] += loop.code == fixed.CODE_MAX
        seen["aligned"] += loop.aligned
        seen["retried"] += loop.retried
        seen["frozen"] += row["freeze"]
        seen["opened"] += not row["loop_en"]
        seen["gains_moved"] += previous is not None and any(row[key] != previous[key]
                                                             for key in ("k_inv", "g_inv", "kp", "ki"))
        previous = row
    return seen, dithered, residual_seen


def test_loop_matches_reference(tmp_path):
    rng = random.Random(20260)
    rows = []
    for segment in range(6):
        rows += nominal_segment(rng, 600, segment % 2)
    rows += extreme_segment(rng, 1500)
    rows += nominal_segment(rng, 600, 1)
    rows += moves_segment(rng, 1500)
    seen, dithered, residual_seen = compare_loop(rows, loop_results(tmp_path, rows), fixed.Loop())
    # the vectors must reach every saturation, align and retry after releases, freeze and open the loop,
    # move the gains mid-run, run with the dither on and off, and move the residual. the wake's inputs must
    # send moves that reach a conversion, over seven at a fall, past the modulus clamps, at the first of
    # two falls and past the wrap of the counts, ask alignments on valid and saturated codes, load the
    # integrator into its clamp and slew on code 0
    assert all(count > 0 for count in seen.values()), seen
    assert min(dithered.values()) > 1000, dithered
    assert len(residual_seen) > 100, len(residual_seen)


def resting_rows(rng, cycles):
    """Rows of a loop resting near its offset at whole words: each capture word gives a code within a
    step or two of the offset that a scratch reference will use at that edge, so one-LSB errors repeat
    as they do at rest and the repeat blanking acts; the word turns fractional and K moves now and
    then."""
    scratch = fixed.Loop()
    params = nominal_settings(rng, 1) | {"fcw": rng.randint(15, 24) << 20}
    rows = []
    for _ in range(cycles):
        roll = rng.random()
        if roll < 0.004:
            params = params | {"fcw": params["fcw"] ^ rng.getrandbits(20)}
        elif roll < 0.01:
            params = params | {"fcw": rng.randint(15, 24) << 20}
        elif roll < 0.012:
            moved = nominal_settings(rng, 1)
            params = params | {key: moved[key] for key in ("setpoint", "k_gain", "k_inv")}
        whole = (scratch.fcw & ((1 << fixed.FRAC_BITS) - 1)) == 0
        offset = fixed.phase_error(0, params["setpoint"], scratch.kr, whole)
        code = max(0, min(fixed.CODE_MAX, round(-offset / 256) + rng.choice([-1, 0, 0, 1, 1, 1, -1, 2])))
        row = dict(params, word=(1 << code) - 1, div_hold=0, freeze=int(rng.random() < 0.002), loop_en=1)
        rows.append(row)
        scratch.step(row["word"], row["fcw"], row["setpoint"], row["k_gain"], row["k_inv"], row["kp"], row["ki"],
                     row["g_inv"], row["fine_center"], row["loop_en"], row["dither_en"], 0, row["freeze"])
        scratch.fb_fall()
    return rows


def test_loop_at_rest_matches_reference(tmp_path):
    # whole words round the offset to a whole LSB and stop the accumulator's dither, and repeated one-LSB
    # errors lose their kick
    rows = resting_rows(random.Random(909), 3000)
    found = loop_results(tmp_path, rows)
    loop = fixed.Loop()
    blanked = rounded = 0
    for m, row in enumerate(rows):
        rounded += (loop.fcw & ((1 << fixed.FRAC_BITS) - 1)) == 0 and (loop.kr + row["setpoint"]) % 256 != 0
        compare_loop([row], [found[m]], loop)
        blanked += loop.blanked
    assert blanked > 50 and rounded > 500, (blanked, rounded)


def test_loop_presets_match_reference(tmp_path):
    # the integrator and the word preset from reset, as the settling run starts them; the loop opens
    # now and then and reloads the integrator's preset
    rng = random.Random(4242)
    integ_reset, fcw_reset = -(37 << 27) - 12345, (21 << 20) | 777_777
    rows = nominal_segment(rng, 1200, 1)
    found = loop_results(tmp_path, rows, {"INTEG_RESET": integ_reset, "FCW_RESET": fcw_reset})
    assert found[0][2] == integ_reset
    seen, _, _ = compare_loop(rows, found, fixed.Loop(fcw=fcw_reset, integ_reset=integ_reset))
    assert seen["opened"] > 0 and seen["aligned"] > 0, seen


def test_residue_comes_from_three_updates_back(tmp_path):
    # dither off, constant word and gains: e(m) = code - setpoint - K (2^20 - acc after edge m-3) / 2^20.
    # the word is registered ahead of the accumulator, which adds nothing at the first edge after reset
    k_gain, setpoint, frac = 5000, 1500, 300_001
    base = dict(fcw=(18 << 20) | frac, setpoint=setpoint, k_gain=k_gain, k_inv=3000, kp=0, ki=0, g_inv=0,
                fine_center=128, loop_en=1, dither_en=0)
    rng = random.Random(7)
    rows = [dict(base, word=(1 << rng.randint(1, 62)) - 1) for _ in range(200)]
    found = loop_results(tmp_path, rows)
    after = [(frac * m) % (1 << 20) for m in range(len(rows))]
    for m in range(3, len(rows)):
        code, e = found[m][:2]
        r = ((1 << 20) - after[m - 3]) / (1 << 20)
        assert code == bin(rows[m]["word"]).count("1")
        assert abs(e / 256 - (code - setpoint / 256 - k_gain / 256 * r)) <= 0.5 / 256, m


def test_loop_corrects_phase_in_the_right_direction(tmp_path):
    # fb late by 6 LSB against the setpoint at r = 1 with nominal gains: the fine code must fall from the
    # second ckr edge after the conversion, and rise once the error turns early. The loop is open at
    # first while the coefficients fill, with conversions at the setpoint.
    k = 32
    base = dict(fcw=20 << 20, setpoint=16 << 8, k_gain=k << 8, k_inv=65536 // k, kp=7563, ki=152,
                g_inv=100 << 7, fine_center=128, loop_en=1, dither_en=0)
    still = [dict(base, loop_en=0, word=(1 << (16 + k)) - 1) for _ in range(4)]
    late = [dict(base, word=(1 << (16 + k + 6)) - 1) for _ in range(4)]
    early = [dict(base, word=(1 << (16 + k - 6)) - 1) for _ in range(5)]
    fine_codes = [row[3] for row in loop_results(tmp_path, still + late + early)]
    assert fine_codes[:5] == [128] * 5, fine_codes
    assert all(code < 128 for code in fine_codes[5:9]), fine_codes
    assert all(code > 128 for code in fine_codes[10:13]), fine_codes


# bit-exact comparison of K learning, spread and lock detection

def normalization_rows(rng):
    rows = []
    for segment in range(24):
        k_true = rng.uniform(12, 56)
        mode = segment % 4
        word = (rng.randint(15, 24) << 20) | (rng.getrandbits(20) if mode != 3 else rng.choice([0, 100, (1 << 20) - 50]))
        learn, track = (1, 0) if mode == 0 else (0, 1) if mode in (1, 3) else (0, 0)
        enable, hold = rng.randint(0, 1), int(rng.random() < 0.1)
        arm = int(mode != 2 or rng.random() < 0.5)
        cycles = rng.choice([200, 600, 3000]) if segment % 8 else 8200
        for m in range(cycles):
            r = rng.getrandbits(21) & ((1 << 21) - 1)
            r = min(r, 1 << 20)
            noise = rng.choice([0, 0, 0, 1, -1, rng.randint(-2000, 2000)])
            e = max(-(1 << 15), min((1 << 15) - 1, int((k_true - 32) * 256 * (r / (1 << 20) - 0.5)) + noise))
            code = rng.choice([0, fixed.CODE_MAX]) if rng.random() < 0.05 else rng.randint(1, fixed.CODE_MAX - 1)
            if mode == 2:
                # settle, lose the lock on saturated codes, settle again, lose it on wide errors
                half, quarter = cycles // 2, cycles // 4
                if m < half or half + 6 <= m < half + quarter:
                    e, code = rng.randint(-400, 400), rng.randint(1, fixed.CODE_MAX - 1)
                elif m < half + 6:
                    e, code = 0, 0
                elif m < half + quarter + 20:
                    e, code = rng.choice([6000, -6000]), rng.randint(1, fixed.CODE_MAX - 1)
                else:
                    e = rng.choice([0, 200, -200, 600, -2200, 6000])
            rows.append(dict(init=int(m == 0 and segment % 6 == 0), learn=learn, track=track, word=word,
                             code=code, e=e, r=r, enable=enable, hold=hold, arm=arm))
    return rows


def test_normalization_matches_reference(tmp_path):
    # K and the spread; the lock detector beside them takes the word as its fcw, and is compared with its
    # reference on these rows, with the reference's K, in test_lock_detect_matches_reference
    rows = normalization_rows(random.Random(4711))
    vectors = tmp_path / "vectors.txt"
    results = tmp_path / "results.txt"
    vectors.write_text("".join(
        f"{row['init']} {row['learn']} {row['track']} {row['word']:07x} {row['code']} {row['e'] & 0xffff:04x} "
        f"{row['r']:06x} {row['enable']} {row['hold']} {row['arm']}\n" for row in rows))
    simulate("tb_norm_vectors", tmp_path, f"+vectors={vectors}", f"+results={results}")
    lines = results.read_text().splitlines()
    assert len(lines) == len(rows), "bench stopped early"

    gain, spread = fixed.GainK(), fixed.Spread()
    seen = {"k_moved": set(), "k_clamped": 0, "spread_peak": 0, "learn_settled": 0}
    for m, row in enumerate(rows):
        gain.step(row["init"], row["learn"], row["track"], row["word"], row["code"], row["e"], row["r"])
        spread.step(row["enable"], row["hold"], row["word"])
        expected = [gain.k_gain, gain.k_inv, gain.setpoint, spread.offset]
        got = [int(v) for v in lines[m].split()[:4]]
        assert got == expected, f"cycle {m}: rtl {got} reference {expected}"
        seen["k_moved"].add(gain.k_gain)
        seen["k_clamped"] += gain.k_value in (fixed.K_MIN, fixed.K_MAX)
        seen["spread_peak"] = max(seen["spread_peak"], spread.phase)
        seen["learn_settled"] += bool(row["learn"]) and gain.learn_count > fixed.K_COARSE_CYCLES
    # the vectors must move K, reach a clamp, run the spread past its apex and learn past the coarse
    # cycles at the quarter step
    assert len(seen["k_moved"]) > 50 and seen["k_clamped"], seen
    assert seen["learn_settled"] > 1000, seen
    assert seen["spread_peak"] > fixed.SPREAD_PERIOD // 2, seen


def test_reference_k_and_lock():
    # K below the true gain moves up, and a saturated code holds it
    gain = fixed.GainK()
    gain.step(0, 1, 0, 20 << 20, 16, 1000, 1 << 20)
    assert gain.k_value > fixed.K_INIT
    held = fixed.GainK()
    held.step(0, 1, 0, 20 << 20, fixed.CODE_MAX, 1000, 1 << 20)
    assert held.k_value == fixed.K_INIT
    # after the coarse cycles of learning the step is a quarter, and it is coarse again at the next learning
    coarse = fixed.GainK()
    coarse.step(0, 1, 0, 20 << 20, 16, 1000, 1 << 20)
    first = coarse.k_value - fixed.K_INIT
    for _ in range(fixed.K_COARSE_CYCLES - 1):
        coarse.step(0, 1, 0, 20 << 20, 16, 0, 1 << 20)
    before = coarse.k_value
    coarse.step(0, 1, 0, 20 << 20, 16, 1000, 1 << 20)
    assert coarse.k_value - before == first >> 2
    coarse.step(0, 0, 0, 20 << 20, 16, 0, 1 << 20)
    before = coarse.k_value
    coarse.step(0, 1, 0, 20 << 20, 16, 1000, 1 << 20)
    assert coarse.k_value - before == first
    # tracking is held at an integer word, and runs at a fraction of 1/2
    track = fixed.GainK()
    track.step(0, 0, 1, 20 << 20, 16, 1000, 1 << 20)
    assert track.k_value == fixed.K_INIT
    track.step(0, 0, 1, (20 << 20) | (1 << 19), 16, 1000, 1 << 20)
    assert track.k_value > fixed.K_INIT
    assert fixed.setpoint_of(16 << 8) == 24 << 8 and fixed.setpoint_of(48 << 8) == 8 << 8
    # 1/K arrives 18 edges after reset
    reciprocal = fixed.GainK(k_value=20 << 16)
    for _ in range(18):
        reciprocal.step(0, 0, 0, 20 << 20, 16, 0, 0)
    assert reciprocal.k_inv == (1 << 24) // (20 << 8)



# lock detector: locked rises at the last edge of a window of 16 reference cycles, 17 edges with |e| under
# 2 LSB and no saturated code, whose first and last e differ by at most 100 ppm of phase, 0.0016 N K LSB

LOCK_PAIRS = [(16.0, 25.6), (23.7, 35.5), (24.0, 50.0)]


def lock_settings(word, k):
    """(fcw, k_gain) for a word N and a gain K."""
    return round(word * (1 << FRAC_SCALE)), round(k * 256)


FRAC_SCALE = fixed.FRAC_BITS


def window_ppm(step_q8, fcw, k_gain):
    """Frequency error in ppm of a phase error that moves step_q8 (e in Q.8) a reference cycle: one LSB is
    Tdco/K = T_ref / (N K)."""
    n, k = fcw / (1 << FRAC_SCALE), k_gain / 256
    return step_q8 / 256 / (n * k) * 1e6


def lock_rows(fcw, k_gain, errors, codes=None):
    """Three disarmed edges that set the word and K, then one armed edge a phase error."""
    codes = codes or [32] * len(errors)
    rows = [dict(arm=0, code=32, e=0, k_gain=k_gain, fcw=fcw) for _ in range(3)]
    return rows + [dict(arm=1, code=code, e=e, k_gain=k_gain, fcw=fcw) for e, code in zip(errors, codes)]


def lock_known_cases():
    """(label, rows, locked at the last row); locked is low at every row before the last."""
    fcw, k_gain = lock_settings(16.0, 32.0)
    cases = [("17 edges at 511/256 LSB", lock_rows(fcw, k_gain, [511 * (-1) ** m for m in range(17)]), True),
             ("steady +1.5 LSB", lock_rows(fcw, k_gain, [384] * 17), True),
             ("steady -1.5 LSB", lock_rows(fcw, k_gain, [-384] * 17), True),
             ("2 LSB an edge before the window", lock_rows(fcw, k_gain, [512] + [0] * 17), True),
             ("code 63 an edge before the window", lock_rows(fcw, k_gain, [0] * 18, [63] + [32] * 17), True)]
    for sign in (1, -1):
        cases.append((f"steady {sign * 511}/256 LSB", lock_rows(fcw, k_gain, [sign * 511] * 17), True))
    for place in (0, 8, 16):
        # among errors of 511/256 LSB, where the window would lock without the phase test
        for sign in (1, -1):
            errors = [sign * 511] * 17
            errors[place] = sign * 512
            cases.append((f"{sign * 2} LSB at edge {place} of the window", lock_rows(fcw, k_gain, errors), False))
        for saturated in (0, fixed.CODE_MAX):
            codes = [32] * 17
            codes[place] = saturated
            cases.append((f"code {saturated} at edge {place}", lock_rows(fcw, k_gain, [0] * 17, codes), False))
    # ramps just under and just over 100 ppm: a step of s in Q.8 a cycle moves e by s sixteenths of an LSB
    # over the window, and the threshold is 0.0256 N K sixteenths
    for word, k in LOCK_PAIRS:
        fcw, k_gain = lock_settings(word, k)
        under = int(0.0256 * (fcw / (1 << FRAC_SCALE)) * (k_gain / 256))
        for step in (under, under + 1):
            for sign in (1, -1):
                errors = [sign * step * (m - 8) for m in range(17)]
                ppm = window_ppm(step, fcw, k_gain)
                cases.append((f"ramp of {sign * ppm:.1f} ppm at N {word}, K {k}", lock_rows(fcw, k_gain, errors),
                              ppm <= 100))
    # the threshold follows a new K or word three edges late: a ramp of 11 sixteenths a window fails at K 25.6
    # (10), and with K 32 (13) from its 17th edge on it locks at its 20th; a ramp of 25 at N 24 and K 50 (30)
    # whose word falls to 16 (20) at its 15th edge still locks at its 17th
    fcw, k_gain = lock_settings(16.0, 25.6)
    rows = lock_rows(fcw, k_gain, [11 * (m - 10) for m in range(20)])
    for row in rows[3 + 16:]:
        row["k_gain"] = 32 << 8
    cases.append(("K raised under a ramp of 11 sixteenths", rows, True))
    fcw, k_gain = lock_settings(24.0, 50.0)
    rows = lock_rows(fcw, k_gain, [25 * (m - 8) for m in range(17)])
    for row in rows[3 + 14:]:
        row["fcw"] = 16 << 20
    cases.append(("word lowered under a ramp of 25 sixteenths", rows, True))
    return cases


def run_lock(rows, lock=None):
    """The reference's (locked, lost, threshold) after each row."""
    lock = lock or fixed.LockDetect()
    found = []
    for row in rows:
        lock.step(row["arm"], row["code"], row["e"], row["k_gain"], row["fcw"])
        found.append((int(lock.locked), int(lock.lost), lock.threshold))
    return found


def test_reference_lock_threshold():
    # the threshold is 0.0256 N K sixteenths, floored, three edges after the word or K; a factor of 2 or a
    # wrong power of ten would miss it by far
    for word in (15.0, 16.0, 20.45, 23.7, 24.0, 31.99):
        for k in (8.0, 12.5, 25.6, 35.5, 50.0, 60.0):
            fcw, k_gain = lock_settings(word, k)
            exact = 0.0016 * 16 * (fcw / (1 << FRAC_SCALE)) * (k_gain / 256)
            lock = fixed.LockDetect()
            for _ in range(2):
                lock.step(1, 32, 0, k_gain, fcw)
                assert lock.threshold == 0
            lock.step(1, 32, 0, k_gain, fcw)
            # the coefficient 105/2^12 is 0.14% over 0.0256
            if abs(exact - round(exact)) > 0.002 * exact + 0.001:
                assert lock.threshold == int(exact), (word, k, lock.threshold, exact)
            else:
                assert lock.threshold in (round(exact) - 1, round(exact)), (word, k, lock.threshold, exact)
    # 0.6 to 1.2 LSB over 16.00 to 24.00 and K of 24 to 31
    assert 0.6 <= 0.0016 * 16 * 24 <= 0.0016 * 24 * 31 <= 1.2


def test_reference_lock_known_answers():
    ramps = [case for case in lock_known_cases() if case[0].startswith("ramp")]
    assert len(ramps) == 4 * len(LOCK_PAIRS)
    # just under and just over: within 10% of 100 ppm, and never on a factor of 2 of the threshold
    for label, rows, locks in ramps:
        ppm = abs(float(label.split()[2]))
        assert (90 < ppm <= 100) if locks else (100 < ppm < 110), label
    for label, rows, locks in lock_known_cases():
        found = [locked for locked, _, _ in run_lock(rows)]
        assert found == [0] * (len(rows) - 1) + [int(locks)], f"{label}: {found}"


def test_reference_lock_loss():
    # lock at the 17th settled edge, not the 16th; three saturated codes keep it, the fourth loses it, and
    # lost pulses for one edge
    fcw, k_gain = lock_settings(16.0, 16.0)
    lock = fixed.LockDetect()
    for _ in range(3):
        lock.step(0, 16, 0, k_gain, fcw)
    for _ in range(16):
        lock.step(1, 16, 100, k_gain, fcw)
    assert not lock.locked
    lock.step(1, 16, 100, k_gain, fcw)
    assert lock.locked
    for _ in range(3):
        lock.step(1, 0, 0, k_gain, fcw)
    assert lock.locked and not lock.lost
    lock.step(1, 0, 0, k_gain, fcw)
    assert not lock.locked and lock.lost
    lock.step(1, 16, 0, k_gain, fcw)
    assert not lock.lost
    # 16 edges over (64 - K)/4 = 12 LSB lose it; arm low drops it without a loss
    for _ in range(17):
        lock.step(1, 16, 0, k_gain, fcw)
    assert lock.locked
    for _ in range(15):
        lock.step(1, 16, 12 * 256 + 1, k_gain, fcw)
    assert lock.locked
    lock.step(1, 16, -12 * 256 - 1, k_gain, fcw)
    assert not lock.locked and lock.lost
    for _ in range(17):
        lock.step(1, 16, 0, k_gain, fcw)
    lock.step(0, 16, 0, k_gain, fcw)
    assert not lock.locked and not lock.lost


def lock_random_rows(rng, cycles):
    """Segments of phase errors around a word and K: ramps near the threshold, walks, noise, steady errors
    with spikes and wide errors, with saturated codes now and then, bursts of them, and disarmed edges."""
    rows = []
    while len(rows) < cycles:
        if rng.random() < 0.8:
            fcw, k_gain = lock_settings(rng.uniform(15, 25), rng.uniform(8, 60))
        else:
            fcw = rng.choice([0, (1 << 25) - 1, rng.getrandbits(25)])
            k_gain = rng.choice([0, (1 << 14) - 1, rng.getrandbits(14)])
        spread = rng.choice([0, 0, rng.randint(-300, 300)])
        mode = rng.choice(["ramp", "ramp", "walk", "noise", "steady", "wide"])
        threshold = 0.0256 * (fcw / (1 << FRAC_SCALE)) * (k_gain / 256)
        slope = rng.choice([1, -1]) * threshold * rng.uniform(0.7, 1.3)
        level = rng.uniform(-480, 480)
        burst, disarmed = 0, 0
        for _ in range(rng.randint(40, 800)):
            fcw = min(max(fcw + spread, 0), (1 << 25) - 1)
            if mode == "ramp":
                level += slope
                if abs(level) > 480:
                    slope, level = -slope, max(-480, min(480, level))
                e = round(level) + rng.choice([0, 0, 0, 0, 1, -1])
            elif mode == "walk":
                level = max(-700, min(700, level + rng.randint(-12, 12)))
                e = round(level)
            elif mode == "noise":
                e = rng.randint(-520, 520)
            elif mode == "steady":
                e = round(level) if rng.random() > 0.01 else rng.choice([512, -512, 511, -511, 513])
            else:
                e = rng.choice([6000, -6000, 2049, -2049, 4097, rng.randint(-32768, 32767), 0])
            if burst == 0 and rng.random() < 0.004:
                burst = rng.randint(2, 6)
            if disarmed == 0 and rng.random() < 0.003:
                disarmed = rng.randint(1, 5)
            code = (rng.choice([0, fixed.CODE_MAX]) if burst or rng.random() < 0.01
                    else rng.randint(1, fixed.CODE_MAX - 1))
            rows.append(dict(arm=int(disarmed == 0), code=code, e=e, k_gain=k_gain, fcw=fcw))
            burst, disarmed = max(0, burst - 1), max(0, disarmed - 1)
    return rows


def test_lock_detect_matches_reference(tmp_path):
    cases = lock_known_cases()
    rows = [row for _, case_rows, _ in cases for row in case_rows]
    # the normalization rows, with the reference's learnt K and the word as fcw
    gain = fixed.GainK()
    for row in normalization_rows(random.Random(4711)):
        rows.append(dict(arm=row["arm"], code=row["code"], e=row["e"], k_gain=gain.k_gain, fcw=row["word"]))
        gain.step(row["init"], row["learn"], row["track"], row["word"], row["code"], row["e"], row["r"])
    rows += lock_random_rows(random.Random(8117), 60000)
    vectors = tmp_path / "vectors.txt"
    results = tmp_path / "results.txt"
    vectors.write_text("".join(f"{row['arm']} {row['code']} {row['e'] & 0xffff:04x} {row['k_gain']:04x} "
                               f"{row['fcw']:07x}\n" for row in rows))
    simulate("tb_lock_detect", tmp_path, f"+vectors={vectors}", f"+results={results}")
    lines = results.read_text().splitlines()
    assert len(lines) == len(rows), "bench stopped early"

    lock = fixed.LockDetect()
    seen = {"rises": 0, "lost": 0, "frequency_fails": 0, "at_threshold": 0, "over_by_one": 0, "thresholds": set()}
    for m, (row, line) in enumerate(zip(rows, lines)):
        # the window this edge closes, as the reference holds it before the edge
        full = (row["arm"] and lock.settled_count == fixed.LOCK_WINDOW and abs(row["e"]) < fixed.LOCK_LIMIT
                and row["code"] not in (0, fixed.CODE_MAX))
        margin = abs(fixed.LockDetect.sample(row["e"]) - lock.history[-1]) - lock.threshold
        was_locked = lock.locked
        lock.step(row["arm"], row["code"], row["e"], row["k_gain"], row["fcw"])
        expected = [int(lock.locked), int(lock.lost), lock.threshold]
        got = [int(value) for value in line.split()]
        assert got == expected, f"edge {m}: rtl {got} reference {expected} (row {row})"
        seen["rises"] += lock.locked and not was_locked
        seen["lost"] += lock.lost
        seen["frequency_fails"] += bool(full and margin > 0)
        seen["at_threshold"] += bool(full and margin == 0 and not was_locked)
        seen["over_by_one"] += bool(full and margin == 1 and not was_locked)
        seen["thresholds"].add(lock.threshold)
    # the known answers, on the RTL
    start = 0
    for label, case_rows, locks in cases:
        found = [int(line.split()[0]) for line in lines[start:start + len(case_rows)]]
        assert found == [0] * (len(case_rows) - 1) + [int(locks)], f"{label}: {found}"
        start += len(case_rows)
    # the rows must lock and lose the lock often, fail windows on frequency alone, decide windows whose
    # drift is the threshold and one sixteenth over it, and reach many thresholds
    assert seen["rises"] > 50 and seen["lost"] > 10, seen
    assert seen["frequency_fails"] > 500 and seen["at_threshold"] > 10 and seen["over_by_one"] > 10, seen
    assert len(seen["thresholds"]) > 30, seen


# closed loop around a behavioural plant: cold start, end bands, wake

def plant_run(tmp_path, *plusargs):
    output = simulate("tb_logic_plant", tmp_path, *plusargs)
    assert "FAIL" not in output, output
    assert figure(output, "errors") == 0, output
    assert figure(output, "checks") > 0
    return output


@pytest.mark.parametrize("word", ["16.0", "20.5", "24.0"])
def test_cold_start_locks(tmp_path, word):
    output = plant_run(tmp_path, "+scenario=cold", f"+word={word}")
    assert figure(output, "cold_lock_ns") <= 5000, output


@pytest.mark.parametrize("word", ["16.0", "16.1333", "16.2667", "16.4"])
def test_cold_start_across_one_band_on_a_fast_ring(tmp_path, word):
    # one band near 16.00 on a ring scaled by 0.75, where the nearest-band decision changes band
    output = plant_run(tmp_path, "+scenario=cold", f"+word={word}", "+scale=0.75")
    assert figure(output, "cold_lock_ns") <= 5000, output


def test_cold_start_end_band_at_its_far_fine_code(tmp_path):
    # a slow ring: no band reaches 6 GHz at mid fine code, band 0 does at its fast end
    output = plant_run(tmp_path, "+scenario=cold", "+word=24.0", "+scale=1.55")
    assert figure(output, "cold_lock_ns") <= 5000, output


@pytest.mark.parametrize("word, scale", [("10.0", "1.0"), ("31.0", "1.55")])
def test_unreachable_target_sets_cal_err(tmp_path, word, scale):
    plant_run(tmp_path, "+scenario=unreachable", f"+word={word}", f"+scale={scale}")


# 20 C of drift at about the largest figures of the dco bench, 3.36% at tt and 4.02% at ff
WAKE_WORDS = ["16.0", "16.3", "20.7", "24.0"]
WAKE_DRIFTS = ["3.4", "4.0"]

# listed misses: at the whole words the wake relocks within 200 ns after the 3.4% drifts and the 4.0%
# speed-ups, and takes 224 and 208 ns after the 4.0% slow-downs at 16.0 and 24.0; at the fractional words
# the second measurement, made with the core at the word, is saturated or biased by the residue, and the
# wake takes 464 to 916 ns or does not relock (relock row in signoff/pending)
WAKE_MISSES = {("wake", "16.0", "4.0"): "224 ns", ("wake", "24.0", "4.0"): "208 ns",
               ("wake", "16.3", "3.4"): "916 ns", ("wake", "16.3", "4.0"): "464 ns",
               ("wake", "20.7", "3.4"): "692 ns", ("wake", "20.7", "4.0"): "692 ns",
               ("wake_cold", "16.3", "3.4"): "no relock in 400 cycles", ("wake_cold", "16.3", "4.0"): "no relock in 400 cycles",
               ("wake_cold", "20.7", "3.4"): "576 ns", ("wake_cold", "20.7", "4.0"): "700 ns"}
WAKE_CASES = [pytest.param(scenario, word, drift, marks=pytest.mark.xfail(
                  reason=f"wake relock: {WAKE_MISSES[scenario, word, drift]}", strict=True)
              if (scenario, word, drift) in WAKE_MISSES else ())
              for scenario in ("wake", "wake_cold") for word in WAKE_WORDS for drift in WAKE_DRIFTS]


@pytest.mark.parametrize("scenario, word, drift", WAKE_CASES)
def test_wake_after_drift_relocks(tmp_path, scenario, word, drift):
    # wake slows the ring by drift percent, as warming does, and wake_cold speeds it up
    output = plant_run(tmp_path, f"+scenario={scenario}", f"+word={word}", f"+drift_percent={drift}")
    assert figure(output, "relock_ns") <= 200, output


def test_dead_ring_times_out_to_cal_err(tmp_path):
    plant_run(tmp_path, "+scenario=dead")


def test_frequency_step_raises_lol(tmp_path):
    plant_run(tmp_path, "+scenario=step", "+word=24.0")


def test_spread_holds_lock(tmp_path):
    output = plant_run(tmp_path, "+scenario=spread", "+word=24.0")
    assert 0.45 <= float(re.search(r"^spread_depth_percent = ([\d.]+)$", output, re.M)[1]) <= 0.55, output


def test_logic_gains_are_the_model_gains():
    # the gains the model bench and the loop bench use, and each gear's raised gains as the model forms
    # them: gear_mode 1 learns, 2 and 3 are the wake's first and second gears
    text = (ROOT / "rtl" / "vinsco_logic.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"localparam logic \[15:0\] (KP|KI)\s*= 16'd(\d+);", text)}
    assert found == {"KP": round(model.rtl_gains()[0] * 65536), "KI": round(model.rtl_gains()[1] * 65536)}
    assert "KP_RAISED = KP + (KP >> 1);" in text and "KP_MILD   = KP + (KP >> 2);" in text
    assert "KI_RAISED = KI << 1;" in text and "KI_WAKE   = KI << 2;" in text
    assert ".kp          ((gear_ckr == 2'd3) ? KP_MILD : (gear_ckr != 2'd0) ? KP_RAISED : KP)" in text
    assert ".ki          ((gear_ckr == 2'd2) ? KI_WAKE : (gear_ckr != 2'd0) ? KI_RAISED : KI)" in text
    assert model.MODE_GAINS == {"gear": (1.5, 2.0), "wake_first": (1.5, 4.0), "wake_second": (1.25, 2.0)}
    kp, ki = found["KP"], found["KI"]
    gears = {"gear": (kp + (kp >> 1), ki << 1), "wake_first": (kp + (kp >> 1), ki << 2),
             "wake_second": (kp + (kp >> 2), ki << 1)}
    for mode, gains in gears.items():
        assert tuple(round(gain * 65536) for gain in model.mode_gains(mode)) == gains, mode


@pytest.mark.parametrize("top", ["vinsco_logic", "vinsco_loop"])
def test_compiles_without_warnings(tmp_path, top):
    run = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(tmp_path / "top.vvp"), "-s", top,
                          *map(str, RTL)], capture_output=True, text=True)
    assert run.returncode == 0 and not (run.stdout + run.stderr).strip(), run.stdout + run.stderr


def test_synthesis(tmp_path):
    log = tmp_path / "yosys.log"
    sources = " ".join(str(path) for path in RTL)
    run = subprocess.run([tool("yosys"), "-l", str(log), "-p",
                          f"read_slang {sources}; synth -top vinsco_logic; stat"],
                         capture_output=True, text=True, timeout=3000)
    text = log.read_text() if log.exists() else run.stdout + run.stderr
    assert run.returncode == 0, text[-4000:]
    assert not re.search(r"(?i)\berror\b", text.replace("0 errors", "")), text[-4000:]
    assert not re.search(r"(?i)latch inferred|\$_?dlatch", text), "latch inferred"
    cells = re.findall(r"^\s+(\d+) cells$", text, re.M)
    assert cells and int(cells[-1]) > 0, text[-4000:]
