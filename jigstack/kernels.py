import ctypes
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jigstack.pool import block_interrupt

CPUINFO = Path("/proc/cpuinfo")
PROCESSES = ("tt", "ss", "ff")
AVX512 = frozenset({"avx512f", "avx512cd", "avx512bw", "avx512dq", "avx512vl"})
AVX2 = frozenset({"avx2", "fma"})

# OpenBLAS core types with the processor flags that their kernels execute
CORE_TYPES = (
    ("Haswell", AVX2),
    ("Zen", AVX2),
    ("Sandybridge", frozenset({"avx"})),
    ("Prescott", frozenset({"pni"})),
    ("SkylakeX", AVX512),
)

# OpenBLAS reports the kernel that it runs, and the pinned wheels run the
# Haswell kernels for Zen and call the Prescott kernels Katmai
REPORTED_CORES = {"Zen": {"Zen", "Haswell"}, "Prescott": {"Prescott", "Katmai"}}
CORENAME_SYMBOLS = ("scipy_openblas_get_corename64_", "scipy_openblas_get_corename", "openblas_get_corename64_",
                    "openblas_get_corename")
TAIL_LINES = 20


class KernelError(Exception):
    pass


def cpu_flags(text):
    for line in text.splitlines():
        if line.startswith("flags"):
            label, colon, value = line.partition(":")
            if not colon or label.strip() != "flags" or not value.split():
                raise KernelError(f"{CPUINFO}: unreadable flags line {line!r}")
            return frozenset(value.split())
    raise KernelError(f"{CPUINFO} has no flags line")


def settings(flags):
    # every OpenBLAS kernel that the processor executes, then numpy's
    # AVX-512 and AVX2 dispatch turned off in turn
    found = [{"OPENBLAS_CORETYPE": core} for core, needed in CORE_TYPES if needed <= flags]
    if AVX512 <= flags:
        found.append({"NPY_DISABLE_CPU_FEATURES": "X86_V4"})
        found.append({"NPY_DISABLE_CPU_FEATURES": "X86_V4 X86_V3"})
    elif AVX2 <= flags:
        found.append({"NPY_DISABLE_CPU_FEATURES": "X86_V3"})
    return found


def this_machine():
    try:
        text = CPUINFO.read_text()
    except OSError as error:
        raise KernelError(f"{CPUINFO}: {error.strerror}") from None
    return settings(cpu_flags(text))


def name(setting):
    return " ".join(f"{key}={value}" for key, value in setting.items())


def requested(environment):
    return {key: environment[key] for key in ("OPENBLAS_CORETYPE", "NPY_DISABLE_CPU_FEATURES") if key in environment}


# the kernel in effect

def core_names():
    # numpy and scipy each load an OpenBLAS of their own
    import numpy.linalg  # noqa: F401
    import scipy.linalg  # noqa: F401

    try:
        maps = Path("/proc/self/maps").read_text()
    except OSError as error:
        raise KernelError(f"/proc/self/maps: {error.strerror}") from None
    found = {}
    for line in maps.splitlines():
        path = line.split()[-1]
        if "openblas" not in Path(path).name or path in found:
            continue
        try:
            library = ctypes.CDLL(path)
        except OSError as error:
            raise KernelError(f"{path}: {error}") from None
        symbol = next((getattr(library, s) for s in CORENAME_SYMBOLS if hasattr(library, s)), None)
        if symbol is None:
            raise KernelError(f"{path} names no core")
        symbol.restype = ctypes.c_char_p
        found[path] = symbol().decode()
    return found


def confirm(setting):
    # a setting that the libraries ignore would refit under the default
    # kernel and pass, so each is read back from the loaded libraries
    from numpy._core._multiarray_umath import __cpu_dispatch__, __cpu_features__

    core = setting.get("OPENBLAS_CORETYPE")
    if core is not None:
        names = core_names()
        if not names:
            raise KernelError("no OpenBLAS library is loaded")
        expected = REPORTED_CORES.get(core, {core})
        for path, reported in sorted(names.items()):
            if reported not in expected:
                raise KernelError(f"OPENBLAS_CORETYPE={core}: {Path(path).name} runs the {reported} kernels")

    for target in setting.get("NPY_DISABLE_CPU_FEATURES", "").split():
        if target not in __cpu_dispatch__:
            raise KernelError(f"NPY_DISABLE_CPU_FEATURES: {target} is not one of numpy's dispatch targets "
                              f"{' '.join(__cpu_dispatch__)}")
        if __cpu_features__.get(target):
            raise KernelError(f"NPY_DISABLE_CPU_FEATURES: numpy still dispatches {target}")


# one refit under each setting

def refit_here(process, options):
    # numpy refuses some settings while it is imported
    try:
        import numpy  # noqa: F401

        from jigstack import cli
    except RuntimeError as error:
        raise KernelError(" ".join(str(error).split())) from None

    confirm(requested(os.environ))
    return cli.main([*options, "--jobs", "1", "check-model", "--process", process])


class Runs:
    def __init__(self):
        self._lock = threading.Lock()
        self._children = set()
        self._stopping = False

    def refit(self, setting, process, options):
        environment = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", **setting}
        command = [sys.executable, "-m", "jigstack.cli", *options, "refit-kernels", "--refit", process]
        with self._lock:
            if self._stopping:
                return None
            child = subprocess.Popen(command, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True)
            self._children.add(child)
        try:
            output = child.communicate()[0]
        finally:
            with self._lock:
                self._children.discard(child)
        return child.returncode, output

    def stop(self):
        with self._lock:
            self._stopping = True
            for child in self._children:
                child.kill()


def run(processes, jobs, options):
    settings_here = this_machine()
    if not settings_here:
        raise KernelError(f"{CPUINFO} names no processor flags of any kernel setting, so nothing would be refitted")
    tasks = [(setting, process) for setting in settings_here for process in processes]
    runs = Runs()
    failed = []
    with ThreadPoolExecutor(max_workers=jobs, initializer=block_interrupt) as executor:
        try:
            futures = [executor.submit(runs.refit, setting, process, options) for setting, process in tasks]

            # verdicts in task order, so that the log is the same at any job count
            for index, ((setting, process), future) in enumerate(zip(tasks, futures), start=1):
                status, output = future.result()
                verdict = "equal" if status == 0 else f"failed with exit status {status}"
                print(f"refit-kernels: {index} of {len(tasks)}, {process} under {name(setting)}: {verdict}",
                      flush=True)
                if status != 0:
                    failed.append(f"{process} under {name(setting)}")
                    for line in output.splitlines()[-TAIL_LINES:]:
                        print(f"  {line}")
        except BaseException:
            runs.stop()
            raise
    return tasks, failed


def command(args):
    options = [item for option in ("project", "models", "build") if getattr(args, option)
               for item in (f"--{option}", getattr(args, option))]

    try:
        if args.refit:
            return refit_here(args.refit, options)
        tasks, failed = run(args.processes or PROCESSES, args.jobs or os.cpu_count() or 1, options)
    except KernelError as error:
        print(f"refit-kernels: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"refit-kernels: {len(failed)} of {len(tasks)} refits differ or failed: {', '.join(failed)}",
              file=sys.stderr)
        return 1
    print(f"refit-kernels: all {len(tasks)} refits equal the committed model files")
    return 0

