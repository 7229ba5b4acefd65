import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plots  # noqa: E402


def transfer_run(tmp_path, codes):
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / "transfer" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"transfer_point {c} {(16 - c) * 0.0025:g}\n" for c in codes))
    return tmp_path


def test_transfer_reads_every_code_in_order_in_millivolts(tmp_path):
    found = plots.transfer(transfer_run(tmp_path, list(reversed(range(32)))))
    assert [code for code, _ in found["tt"]] == list(range(32))
    assert found["tt"][0][1] == pytest.approx(40.0)


def test_transfer_with_a_missing_code_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.transfer(transfer_run(tmp_path, [c for c in range(32) if c != 7]))


def test_transfer_with_no_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.transfer(tmp_path)


def test_traces_pair_each_vector_with_its_time(tmp_path):
    path = tmp_path / "traces.txt"
    path.write_text(" 1e-9 0.1 1e-9 0.2\n 2e-9 0.3 2e-9 0.4\n")
    time, trace = plots.traces(path, ("a", "b"))
    assert time == pytest.approx([1.0, 2.0])
    assert trace["b"] == [0.2, 0.4]


def test_traces_with_the_wrong_count_of_vectors_fail(tmp_path):
    path = tmp_path / "traces.txt"
    path.write_text(" 1e-9 0.1 1e-9 0.2\n")
    with pytest.raises(ValueError):
        plots.traces(path, ("a", "b", "c"))


def test_offsets_without_samples_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.offsets(tmp_path)


def decay_run(tmp_path, text):
    folder = tmp_path / "spec" / "model" / "ff_hot"
    folder.mkdir(parents=True)
    (folder / "decay.csv").write_text(text)
    return tmp_path


def test_decay_sorts_each_source_by_time(tmp_path):
    run = decay_run(tmp_path, "source,t_us,v\ntransistors,2,1.0\ntransistors,1,1.1\nmodel,0,1.1\n")
    found = plots.decay(run, "ff_hot")
    assert found["transistors"] == [(1.0, 1.1), (2.0, 1.0)]


def test_decay_without_the_model_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.decay(decay_run(tmp_path, "source,t_us,v\ntransistors,1,1.1\n"), "ff_hot")


def test_decay_with_an_unknown_source_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.decay(decay_run(tmp_path, "source,t_us,v\nschematic,1,1.1\nmodel,0,1.1\ntransistors,1,1\n"),
                    "ff_hot")
