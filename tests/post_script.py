# post script test helpers

import numpy as np


def write_raw(path, data, title="test record"):
    """An ngspice binary raw file of data, time first."""
    names = ["time"] + [name for name in data if name != "time"]
    rows = np.column_stack([data[name] for name in names]).astype("<f8")
    header = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + rows.tobytes())


def run_script(bench, folder, monkeypatch, vdd):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_CORNER", "test")
    return bench.main()


def expect_failures(bench, cases, tmp_path, monkeypatch, capsys, vdd):
    """Each case is (files, reason): the script must exit 1 on those files and name the reason."""
    errors = {}
    for name, (files, reason) in cases.items():
        folder = tmp_path / name.replace(" ", "_")
        folder.mkdir()
        for file_name, content in files.items():
            if isinstance(content, bytes):
                (folder / file_name).write_bytes(content)
            else:
                (folder / file_name).write_text(content)
        assert run_script(bench, folder, monkeypatch, vdd) == 1
        errors[name] = capsys.readouterr().err.strip()
        assert reason in errors[name]

    # Run without the environment that signoff sets
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    with capsys.disabled():
        for name, error in errors.items():
            print(f"{name}: {error}")
