from make_runs import fake_python, make


def test_test_installs_pytest_when_missing(tmp_path):
    python, log = fake_python(tmp_path, "pytest", present=False)
    result = make("-o", "ctrl", "test", f"PYTHON={python}")
    assert result.returncode == 0, result.stdout + result.stderr
    calls = log.read_text().splitlines()
    assert calls[0] == "-c import pytest"
    assert calls[1].startswith("-m pip install --quiet")
    assert calls[1].endswith(" pytest")
    assert calls[2].startswith("-m pytest")


def test_test_leaves_pytest_alone_when_present(tmp_path):
    python, log = fake_python(tmp_path, "pytest", present=True)
    result = make("-o", "ctrl", "test", f"PYTHON={python}")
    assert result.returncode == 0, result.stdout + result.stderr
    calls = log.read_text().splitlines()
    assert calls[0] == "-c import pytest"
    assert [call for call in calls if "pip" in call] == []
    assert calls[1].startswith("-m pytest")


def test_missing_tool_stops_the_build():
    result = make("tools", "SIGNOFF=no_such_signoff")
    assert result.returncode != 0
    assert "missing tool: no_such_signoff" in result.stdout


def test_missing_kit_stops_the_build(tmp_path):
    result = make("tools", f"PDK_ROOT={tmp_path / 'nokit'}")
    assert result.returncode != 0
    assert "no sky130A under PDK_ROOT" in result.stdout


def test_typ_and_test_check_the_tools_first():
    for target, last in (("typ", "signoff sim"), ("test", "-m pytest")):
        result = make("-n", target)
        assert result.returncode == 0, result.stderr
        assert 0 <= result.stdout.find("missing tool") < result.stdout.find(last), result.stdout
