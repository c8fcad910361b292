"""The main job's own parts: the pedestal it accepts and the report it reads."""

import math
from pathlib import Path

import pytest

import trim

FRAMES = [  # a channel log: frame 1 runs 128, eight search frames, frame 10 runs the result
    (1, 128, 1.0123, 1.0), (2, 128, 1.0456, 1.0), (3, 192, 0.0500, 0.0), (4, 160, 0.0500, 0.0),
    (5, 144, 0.4100, 0.0), (6, 136, 0.9100, 0.0), (7, 132, 1.1600, 1.0), (8, 134, 1.0350, 1.0),
    (9, 135, 0.9725, 0.0), (10, 134, 1.0040, 1.0),
]


def log(frames=FRAMES, figures=("t_done = 1.902e-02", "code_final = 134", "vint_end_v = 1.0040", "error_mv = 4.0")):
    lines = ["Circuit: channel", "ts = 2.1e-3"]
    lines += [f"frame{n}: code {c} vint {v} cmp {p} t {n * 2.09e-3:.6e}" for n, c, v, p in frames]
    return "\n".join(lines + list(figures)) + "\n"


def test_known_log_reads_back():
    frames, figures = trim.parse_log(log())
    assert [f["code"] for f in frames] == [128, 128, 192, 160, 144, 136, 132, 134, 135, 134]
    assert frames[2]["vint"] == pytest.approx(0.05)
    assert frames[6]["cmp"] == 1.0 and frames[5]["cmp"] == 0.0
    assert figures["code_final"] == 134 and figures["error_mv"] == pytest.approx(4.0)


def test_frames_in_either_order_are_sorted():
    frames, _ = trim.parse_log(log(frames=list(reversed(FRAMES))))
    assert [f["n"] for f in frames] == list(range(1, 11))
    assert frames[0]["code"] == 128 and frames[-1]["code"] == 134


@pytest.mark.parametrize("broken", [
    log(frames=FRAMES[:-1]),                                   # a frame missing
    log(frames=FRAMES + [FRAMES[3]]),                          # a frame twice
    log().replace("code 192", "code 19x2"),                    # a garbled code
    log().replace("code 192", "code 256"),                     # not a code
    log().replace("vint 0.41 ", "vint nan "),                  # not finite
    log().replace("frame5: code 144 vint 0.41 ", "frame5: code 144 "),  # a cut line
    log(figures=("t_done = 0.019", "code_final = 134", "vint_end_v = 1.0040")),  # no error_mv
    log(figures=("t_done = 0.019", "code_final = 134", "vint_end_v = 1.0040", "error_mv = x")),
    log(figures=("code_final = 134", "vint_end_v = 1.0040", "error_mv = 4.0")),  # DONE never rose
    "",
])
def test_broken_logs_fail(broken):
    with pytest.raises(trim.ReportError):
        trim.parse_log(broken)


def test_report_names_the_final_code_and_error():
    frames, figures = trim.parse_log(log())
    text = "\n".join(trim.report(frames, figures, 50, "tt"))
    assert "final code 134 (0x86)" in text and "error 4.0 mV" in text and "DONE rose at 19.020 ms" in text
    assert "outside" not in text


@pytest.mark.parametrize("code, side", [(0, "below"), (255, "above")])
def test_report_says_when_the_pedestal_is_out_of_range(code, side):
    frames, figures = trim.parse_log(log(figures=("t_done = 0.019", f"code_final = {code}", "vint_end_v = 0.3", "error_mv = 700")))
    text = "\n".join(trim.report(frames, figures, 70, "tt"))
    assert f"ended at code {code}" in text and side in text and "outside" in text


@pytest.mark.parametrize("text, value", [("50", 50.0), (" 45.5 ", 45.5), ("55", 55.0), ("1e1", 10.0)])
def test_pedestal_accepts_numbers(text, value):
    assert trim.pedestal(text) == value


@pytest.mark.parametrize("text", [None, "", "  ", "fifty", "50nA", "nan", "inf", "-50", "0", "5", "1e9"])
def test_pedestal_refuses_what_is_no_pedestal(text):
    with pytest.raises(ValueError):
        trim.pedestal(text)


@pytest.mark.parametrize("argv", [["--ped", "abc"], [], ["--ped", "nan"]])
def test_main_refuses_before_any_simulation(argv, monkeypatch, capsys):
    def no_run(*args, **kwargs):
        raise AssertionError("a simulation started")
    monkeypatch.setattr(trim.subprocess, "Popen", no_run)
    assert trim.main(argv) == 2
    assert "trim:" in capsys.readouterr().err


def progress(frames=FRAMES):
    return "".join(f"progress frame {n} code {c} vint {v} cmp {int(p)} t {n * 2.1875e-3:.6e}\n" for n, c, v, p in frames)


def fake_signoff(log_text, code, stdout="", stderr=""):
    """A stand-in for `signoff sim`: writes the channel's run.log under --out and ends with code."""
    class Run:
        def __init__(self, command, cwd, text, stdout_f, stderr_f):
            out = Path(cwd) / command[command.index("--out") + 1]
            folder = out / "spec/channel/tt_ped_na_70.0"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(log_text)
            stdout_f.write(stdout)
            stderr_f.write(stderr)
            self.returncode = code

        def poll(self):
            return self.returncode
    return lambda command, cwd, text, stdout, stderr: Run(command, cwd, text, stdout, stderr)


def test_main_reports_a_whole_run_that_missed_a_row(tmp_path, monkeypatch, capsys):
    """signoff sim exits 1 when a pedestal outside the range misses the row; the report still stands."""
    text = progress() + log(figures=("t_done = 0.019", "code_final = 255", "vint_end_v = 1.9", "error_mv = 900"))
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.setattr(trim.subprocess, "Popen", fake_signoff(text, 1, stdout="row missed\n"))
    assert trim.main(["--ped", "70"]) == 0
    out = capsys.readouterr().out
    assert "ended at code 255" in out and "outside" in out and "row missed" in out
    # each frame as the run reached it, before the table
    assert "frame  3  code 192  V(INT) 0.0500 V  CMP 0" in out
    assert out.index("frame 10  code 134") < out.index("final code 255")
    assert "(10 frames shown as it went)" in out


def test_main_clears_an_earlier_runs_log(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "build/trim/tt/spec/channel/tt_ped_na_70.0"
    stale.mkdir(parents=True)
    (stale / "run.log").write_text(progress() + log())
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.setattr(trim.subprocess, "Popen", fake_signoff(log(frames=FRAMES[:4]), 1, stderr="ngspice: error\n"))
    assert trim.main(["--ped", "70"]) == 1
    assert "no report" in capsys.readouterr().err


def test_main_fails_without_a_whole_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.setattr(trim.subprocess, "Popen", fake_signoff(log(frames=FRAMES[:4]), 1, stderr="ngspice: error\n"))
    assert trim.main(["--ped", "50"]) == 1
    assert "no report" in capsys.readouterr().err


def test_progress_lines_read_and_garbled_ones_said():
    assert trim.progress_line("progress frame 4 code 160 vint 0.252324 cmp 0 t 0.00885251", 83) == \
        "[ 1m23s] frame  4  code 160  V(INT) 0.2523 V  CMP 0  (at 8.853 ms simulated)"
    assert "unreadable" in trim.progress_line("progress frame 4 code  vint 0.25 cmp  t 0.0088", 5)
    assert "unreadable" in trim.progress_line("progress frame 4 code x vint 0.25 cmp 0 t 0.0088", 5)
    assert trim.progress_line("frame4: code 160 vint 0.25 cmp 0 t 0.0088", 5) is None


def test_follow_prints_lines_as_they_land_and_waits_for_a_cut_one(tmp_path, capsys):
    """The log grows while the run goes on; a line cut at the file's end waits for its rest."""
    log_file = tmp_path / "spec/channel/tt_ped_na_50.0/run.log"
    log_file.parent.mkdir(parents=True)
    whole = progress(FRAMES[:3])
    cut = whole.index("progress frame 2") + 20
    parts = [whole[:cut], whole[cut:], ""]

    class Run:
        calls = 0

        def poll(self):
            with open(log_file, "a") as f:
                f.write(parts[self.calls])
            self.calls += 1
            return None if self.calls < len(parts) else 0

    shown = trim.follow(Run(), tmp_path, 0.0, poll_s=0)
    lines = [ln for ln in capsys.readouterr().out.splitlines() if "frame" in ln]
    assert shown == 3 and len(lines) == 3
    assert "frame  2  code 128  V(INT) 1.0456 V" in lines[1] and "unreadable" not in "".join(lines)
