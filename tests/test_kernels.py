import os
import subprocess
import sys

import pytest

from jigstack import cli, kernels

AVX512_MACHINE = ("fpu sse sse2 pni ssse3 fma sse4_1 sse4_2 avx f16c avx2 bmi1 bmi2 avx512f avx512dq avx512cd "
                  "avx512bw avx512vl")


def flags(text):
    return kernels.cpu_flags(f"processor\t: 0\nmodel name\t: test\nflags\t\t: {text}\n")


def names(found):
    return [kernels.name(setting) for setting in found]


# the settings of a processor

def test_an_avx512_processor_runs_every_kernel_and_both_numpy_settings():
    assert names(kernels.settings(flags(AVX512_MACHINE))) == [
        "OPENBLAS_CORETYPE=Haswell", "OPENBLAS_CORETYPE=Zen", "OPENBLAS_CORETYPE=Sandybridge",
        "OPENBLAS_CORETYPE=Prescott", "OPENBLAS_CORETYPE=SkylakeX", "NPY_DISABLE_CPU_FEATURES=X86_V4",
        "NPY_DISABLE_CPU_FEATURES=X86_V4 X86_V3"]


def test_one_avx512_flag_short_leaves_out_skylakex_and_x86_v4():
    found = names(kernels.settings(flags(AVX512_MACHINE.replace(" avx512vl", ""))))
    assert "OPENBLAS_CORETYPE=SkylakeX" not in found
    assert found[-1] == "NPY_DISABLE_CPU_FEATURES=X86_V3"
    assert len(found) == 5


def test_an_avx_processor_without_fma_runs_only_the_older_kernels():
    found = names(kernels.settings(flags("fpu sse sse2 pni ssse3 avx avx2")))
    assert found == ["OPENBLAS_CORETYPE=Sandybridge", "OPENBLAS_CORETYPE=Prescott"]


def test_this_processor_has_at_least_the_older_kernels():
    found = names(kernels.this_machine())
    assert "OPENBLAS_CORETYPE=Sandybridge" in found and "OPENBLAS_CORETYPE=Prescott" in found


@pytest.mark.parametrize("text", ["processor\t: 0\nmodel name\t: test\n", "flags fpu sse avx\n", "flags\t\t:\n",
                                  "flagship\t: avx2\n", ""])
def test_cpuinfo_without_a_readable_flags_line_fails(text):
    with pytest.raises(kernels.KernelError, match="flags line"):
        kernels.cpu_flags(text)


def test_a_missing_cpuinfo_fails_the_check(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(kernels, "CPUINFO", tmp_path / "cpuinfo")
    assert cli.main(["refit-kernels", "--jobs", "1"]) == 1
    assert "No such file" in capsys.readouterr().err


def test_a_processor_with_no_flags_of_any_setting_fails_rather_than_refitting_nothing(monkeypatch, tmp_path, capsys):
    cpuinfo = tmp_path / "cpuinfo"
    cpuinfo.write_text("processor\t: 0\nflags\t\t: fpu vme sse sse2\n")
    monkeypatch.setattr(kernels, "CPUINFO", cpuinfo)

    assert cli.main(["refit-kernels", "--jobs", "1"]) == 1
    assert "nothing would be refitted" in capsys.readouterr().err


# the kernel in effect

def test_another_openblas_kernel_than_the_running_one_is_refused():
    running = set(kernels.core_names().values())
    assert running and not running & {"Prescott", "Katmai"}
    with pytest.raises(kernels.KernelError, match="OPENBLAS_CORETYPE=Prescott: .* runs the"):
        kernels.confirm({"OPENBLAS_CORETYPE": "Prescott"})


@pytest.mark.parametrize("target, message", [
    ("AVX512F", "not one of numpy's dispatch targets"),
    ("X86_V3", "numpy still dispatches X86_V3"),
])
def test_a_numpy_target_that_is_still_dispatched_or_unknown_is_refused(target, message):
    with pytest.raises(kernels.KernelError, match=message):
        kernels.confirm({"NPY_DISABLE_CPU_FEATURES": target})


def test_a_setting_that_numpy_refuses_while_it_is_imported_fails(tmp_path):
    command = [sys.executable, "-m", "jigstack.cli", "--models", str(tmp_path), "refit-kernels", "--refit", "ss"]
    done = subprocess.run(command, env={**os.environ, "NPY_DISABLE_CPU_FEATURES": "X86_V2"}, capture_output=True,
                          text=True, check=False)
    assert done.returncode == 1
    assert "refit-kernels: During parsing environment variable" in done.stderr


# the refits

def test_every_setting_is_read_back_and_each_failed_refit_is_named(tmp_path, capsys):
    # with no model files, every refit stops at once after its kernel was
    # read back from the libraries of its own process
    assert cli.main(["refit-kernels", "--process", "ss", "--models", str(tmp_path), "--jobs", "2"]) == 1
    out, err = capsys.readouterr()
    settings = names(kernels.this_machine())
    for index, setting in enumerate(settings, start=1):
        assert f"refit-kernels: {index} of {len(settings)}, ss under {setting}: failed with exit status 1" in out
        assert f"ss under {setting}" in err
    assert out.count("sg13g2_lv_ss.json: missing; run make fit") == len(settings)
    assert f"{len(settings)} of {len(settings)} refits differ or failed" in err
