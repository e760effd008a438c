import functools
import hashlib
import heapq
import json
import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import jinja2

from jigstack.kit import KIT_NAME
from jigstack.progress import Progress

NGSPICE = "ngspice"
DECKS = Path(__file__).parent / "decks"
STAGE = "ngspice runs"

# ngspice 45 treats gminsteps=1 (its default) as dynamic gmin stepping and
# any larger count as the fixed SPICE3 ladder, so the retry tries a
# different homotopy rather than the same one again
GMIN_STEPS = ".options gminsteps=20"

# a first run that failed is retried once only when its log names one of
# these convergence failures, matched without regard to case because
# ngspice writes both "Timestep too small" and "timestep too small"
CONVERGENCE_FAILURES = ("singular matrix", "timestep too small", "iteration limit", "no convergence")

# an operating point that ngspice reached only by stepping gmin or sources,
# or by a transient operating point, is no reference
STEPPED = ("stepping", "Transient op")

_FIGURE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")
_REFERENCE = re.compile(
    r"""^\s*\.(?P<kind>inc\w*|lib)\s+"""
    r"""(?:"(?P<double>[^"]*)"|'(?P<single>[^']*)'|(?P<bare>[^\s;]+))(?:\s+(?P<section>[^\s;]+))?""",
    re.IGNORECASE,
)
_SOURCEPATH = re.compile(r"^\s*(?:set|setcs)\s+sourcepath\s*=\s*\((.*)\)\s*$", re.IGNORECASE)
_OSDI = re.compile(r"^\s*osdi\s+(.+?)\s*$", re.IGNORECASE)
_VARIABLE = re.compile(r"\$\{?(\w+)\}?")


class JobError(Exception):
    def __init__(self, message, deck, log):
        super().__init__(message)
        self.deck = Path(deck)
        self.log = Path(log)


class SteppedError(JobError):
    # ngspice reached the operating point, but only by a homotopy that the
    # job refuses
    def __init__(self, message, deck, log, notes):
        super().__init__(message, deck, log)
        self.notes = list(notes)


class FigureError(ValueError):
    pass


class DeckError(ValueError):
    pass


class SourceError(FileNotFoundError):
    pass


@dataclass(frozen=True)
class Job:
    deck: str
    figures: tuple[str, ...]
    name: str = ""
    forbidden: tuple[str, ...] = ()

    def __post_init__(self):
        object.__setattr__(self, "figures", tuple(self.figures))
        object.__setattr__(self, "forbidden", tuple(self.forbidden))


@functools.lru_cache(maxsize=None)
def _environment(folder):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )


def render(template, folder=None, **values):
    return _environment(str(Path(folder or DECKS))).get_template(template).render(**values)


def parse_figures(text, figures):
    wanted = set(figures)
    found = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in found:
            raise FigureError(f"figure {name} printed more than once")
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise FigureError(f"figure {name} is not finite: {value}")
        found[name] = number

    missing = [name for name in figures if name not in found]
    if missing:
        raise FigureError(f"figures not printed: {', '.join(missing)}")
    return {name: found[name] for name in figures}


def check_threads(deck):
    # ngspice runs the PSP models on two OpenMP threads unless the control
    # block sets its own count, whatever OMP_NUM_THREADS says
    title = deck.partition("\n")[0]
    lines = [line.strip().lower() for line in deck.splitlines()]
    if ".control" not in lines:
        raise DeckError(f"deck {title!r} has no control block to set num_threads=1")
    start = lines.index(".control")
    following = next((line for line in lines[start + 1 :] if line and not line.startswith("*")), "")
    if following.split() != ["set", "num_threads=1"]:
        raise DeckError(f"deck {title!r}: its control block does not start with set num_threads=1")


def error_lines(text):
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("Error") or "ERROR" in line or "error:" in line:
            lines.append(line.strip())
    return lines


def forbidden_notes(text, phrases):
    return [line.strip() for line in text.splitlines() if any(phrase in line for phrase in phrases)]


def is_convergence_failure(text):
    lowered = text.lower()
    return any(phrase in lowered for phrase in CONVERGENCE_FAILURES)


def with_gmin_steps(deck):
    title, _, body = deck.partition("\n")
    return f"{title}\n{GMIN_STEPS}\n{body}"


def ngspice_version(env):
    result = subprocess.run(
        [NGSPICE, "-v"], env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, check=True
    )
    return result.stdout


def references(text, section=None, title=False):
    # .lib with one name opens a section definition, which is read only when
    # another .lib names it, so its body is skipped unless it is the section asked for
    found = []
    current = None
    seen_section = section is None
    in_control = False
    lines = text.splitlines()[1:] if title else text.splitlines()
    for line in lines:
        lowered = line.strip().lower()
        if title and re.match(r"\.end\b", lowered):
            break
        if in_control:
            in_control = not lowered.startswith(".endc")
            continue
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endl"):
            current = None
            continue
        match = _REFERENCE.match(line)
        if not match:
            continue
        name = match.group("double") or match.group("single") or match.group("bare")
        if match.group("kind").lower() == "lib" and match.group("section") is None:
            current = name.lower()
            if section is not None and current == section.lower():
                seen_section = True
            continue
        wanted = current is None if section is None else current == section.lower()
        if wanted:
            found.append((name, match.group("section") if match.group("kind").lower() == "lib" else None))
    if not seen_section:
        raise SourceError(f"no section {section}")
    return found


class _Folders:
    def __init__(self):
        self._lock = threading.Lock()
        self._free = []
        self._count = 0

    def acquire(self):
        with self._lock:
            if self._free:
                return heapq.heappop(self._free)
            self._count += 1
            return self._count - 1

    def release(self, number):
        with self._lock:
            heapq.heappush(self._free, number)


class Stopped(Exception):
    pass


def block_interrupt():
    # a worker thread takes no Ctrl-C, because one that did would leave the
    # main thread asleep in its wait for the runs, with nobody to stop them
    signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})


class Pool:
    def __init__(self, root=Path("build"), jobs=None, pdk_root=None):
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ValueError("PDK_ROOT is not set and no pdk_root was given")
        self.root = Path(root)
        self.pdk_root = Path(pdk_root)
        self.jobs = jobs or os.cpu_count() or 1
        self.ngspice_runs = 0
        self.env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(self.pdk_root), PDK=KIT_NAME)

        self.spiceinit_path = self.pdk_root / KIT_NAME / "libs.tech/ngspice/.spiceinit"
        self.spiceinit = self.spiceinit_path.read_bytes()
        self.sourcepath, self.osdi = self._read_spiceinit(self.spiceinit.decode("latin-1"))

        self._lock = threading.Lock()
        self._children_lock = threading.Lock()
        self._children = set()
        self._stopping = False
        self._folders = _Folders()
        self._version = None
        self._digests = {}
        self._references = {}

    # kit start-up file

    def _expand(self, text):
        def value(match):
            name = match.group(1)
            if name not in self.env:
                raise ValueError(f"{self.spiceinit_path}: unknown variable ${name}")
            return self.env[name]

        return _VARIABLE.sub(value, text)

    def _read_spiceinit(self, text):
        sourcepath = []
        osdi = []
        for line in text.splitlines():
            if line.lstrip().startswith("*"):
                continue
            match = _SOURCEPATH.match(line)
            if match:
                # $sourcepath is the list so far, which ngspice starts empty
                # here because the installed spinit sets none
                entries = []
                for word in match.group(1).split():
                    if word == "$sourcepath":
                        entries.extend(sourcepath)
                    else:
                        entries.append(Path(self._expand(word.strip("'\""))))
                sourcepath = list(dict.fromkeys(entries))
                continue
            match = _OSDI.match(line)
            if match:
                path = Path(self._expand(match.group(1).strip("'\"")))
                if not path.is_file():
                    raise SourceError(f"{self.spiceinit_path}: OSDI file {path} not found")
                osdi.append(path)
        return sourcepath, osdi

    # cache key

    def version(self):
        with self._lock:
            if self._version is None:
                self._version = ngspice_version(self.env)
            return self._version

    def _digest(self, path):
        digest = self._digests.get(path)
        if digest is None:
            digest = hashlib.sha256(path.read_bytes()).digest()
            self._digests[path] = digest
        return digest

    def _resolve(self, name, folder, where):
        path = Path(name).expanduser()
        if path.is_absolute():
            candidates = [path]
        else:
            candidates = ([folder / path] if folder else []) + [directory / path for directory in self.sourcepath]
        for candidate in candidates:
            if candidate.is_file():
                return Path(os.path.abspath(candidate))
        raise SourceError(f"{where}: cannot find {name} (tried {', '.join(str(c) for c in candidates)})")

    def _file_references(self, path, section):
        entry = (path, section.lower() if section else None)
        if entry not in self._references:
            try:
                found = references(path.read_text(encoding="latin-1"), section)
            except SourceError as error:
                raise SourceError(f"{path}: {error}") from None
            self._references[entry] = found
        return self._references[entry]

    def sources(self, deck):
        # the deck's own folder is the run folder, which holds nothing of the
        # kit, so its relative names resolve against the source path alone
        files = {}
        visited = set()

        def visit(found, folder, where):
            for name, section in found:
                path = self._resolve(name, folder, where)
                files.setdefault(path, None)
                entry = (path, section.lower() if section else None)
                if entry in visited:
                    continue
                visited.add(entry)
                inside = f"{path} section {section}" if section else str(path)
                visit(self._file_references(path, section), path.parent, inside)

        visit(references(deck, title=True), None, "deck")
        return list(files)

    def key(self, job):
        digest = hashlib.sha256()

        def feed(label, data):
            digest.update(label.encode() + b"\0" + len(data).to_bytes(8, "big") + data)

        feed("deck", job.deck.encode())
        feed("forbidden", "\n".join(job.forbidden).encode())
        feed("spiceinit", self.spiceinit)
        for path in self.osdi:
            feed("osdi", self._digest(path))
        for path in self.sources(job.deck):
            feed("source", self._digest(path))
        feed("ngspice -v", self.version().encode())
        return digest.hexdigest()

    # cache records

    def record_path(self, key):
        return self.root / "cache" / key[:2] / f"{key}.json"

    @staticmethod
    def _figures(record, key):
        # every figure is checked, wanted or not, because a record that holds one
        # garbled figure was not written by this pool
        if not isinstance(record, dict) or not isinstance(record.get("figures"), dict):
            raise ValueError("no table of figures")
        if record.get("key") != key:
            raise ValueError(f"filed under key {record.get('key')!r}")
        figures = {}
        for name, value in record["figures"].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"figure {name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"figure {name} is not finite: {value}")
            figures[name] = float(value)
        return figures

    def _load(self, key, job):
        path = self.record_path(key)
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            return None
        try:
            figures = self._figures(json.loads(data), key)
        except ValueError as error:
            raise ValueError(f"{path}: garbled cache record ({error}); delete it to run the job again") from None

        # a record made for a job that expected fewer figures is a miss
        if any(name not in figures for name in job.figures):
            return None
        return {name: figures[name] for name in job.figures}

    def _store(self, key, job, figures):
        path = self.record_path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        record = {"name": job.name, "key": key, "figures": figures}
        handle, temporary = tempfile.mkstemp(prefix=f".{key}.", suffix=".tmp", dir=path.parent)
        try:
            with os.fdopen(handle, "w") as stream:
                json.dump(record, stream, indent=1, allow_nan=False)
                stream.write("\n")
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise

    # ngspice runs

    def _ngspice(self, folder, number):
        with self._lock:
            self.ngspice_runs += 1
        # stderr goes to its own file because ngspice notes written there can
        # land in the middle of a figure line on a shared stream
        # each worker's ngspice is held to one processor: left free, eight
        # runs on eight processors took six times as long as four
        processors = sorted(os.sched_getaffinity(0))
        processor = processors[number % len(processors)]
        # ngspice runs in its own process group, so that a Ctrl-C on the
        # terminal reaches only this process, which then kills every run
        with open(folder / "run.log", "wb") as log, open(folder / "run.err", "wb") as err:
            with self._children_lock:
                if self._stopping:
                    raise Stopped("the pool was interrupted")
                process = subprocess.Popen(
                    ["taskset", "--cpu-list", str(processor), NGSPICE, "-b", "deck.sp"],
                    cwd=folder,
                    env=self.env,
                    stdin=subprocess.DEVNULL,
                    stdout=log,
                    stderr=err,
                    process_group=0,
                )
                self._children.add(process)
            try:
                status = process.wait()
            except BaseException:
                process.kill()
                process.wait()
                raise
            finally:
                with self._children_lock:
                    self._children.discard(process)
        if self._stopping:
            raise Stopped("the pool was interrupted")
        text = (folder / "run.log").read_text(errors="replace")
        notes = (folder / "run.err").read_text(errors="replace")
        return status, text, notes

    def _attempt(self, folder, number, deck, figures, forbidden=()):
        (folder / "deck.sp").write_text(deck)
        status, text, notes = self._ngspice(folder, number)
        reasons = []
        if status != 0:
            reasons.append(f"ngspice exited with status {status}")
        errors = error_lines(text) + error_lines(notes) + forbidden_notes(notes, forbidden)
        if errors:
            reasons.append(f"ngspice printed an error ({errors[0]})")
        values = None
        try:
            values = parse_figures(text, figures)
        except FigureError as error:
            reasons.append(str(error))
        refused = forbidden_notes(notes, forbidden)
        stepped = refused if len(refused) == len(errors) and len(reasons) == 1 else []
        return values, reasons, text + notes, stepped

    def _fail(self, key, job, folder, reasons, retried, stepped=()):
        failed = self.root / "failed"
        failed.mkdir(parents=True, exist_ok=True)
        deck = failed / f"{key}.sp"
        log = failed / f"{key}.log"
        shutil.copyfile(folder / "deck.sp", deck)
        log.write_bytes((folder / "run.log").read_bytes() + (folder / "run.err").read_bytes())
        note = ""
        if retried:
            shutil.copyfile(folder / "run.first.log", failed / f"{key}.first.log")
            note = f" after a retry with {GMIN_STEPS} (first log {failed / f'{key}.first.log'})"
        label = f"job {job.name}" if job.name else "job"
        message = f"{label} failed{note}: {'; '.join(reasons)}; deck {deck}, log {log}"
        if stepped:
            raise SteppedError(message, deck, log, stepped)
        raise JobError(message, deck, log)

    def _simulate(self, job, key):
        number = self._folders.acquire()
        try:
            # the process id keeps two pools on one build folder apart
            folder = self.root / "runs" / f"worker-{os.getpid()}-{number}"
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            (folder / ".spiceinit").write_bytes(self.spiceinit)

            values, reasons, text, stepped = self._attempt(folder, number, job.deck, job.figures, job.forbidden)
            retried = False
            if reasons and is_convergence_failure(text):
                retried = True
                first = (folder / "run.log").read_bytes() + (folder / "run.err").read_bytes()
                (folder / "run.first.log").write_bytes(first)
                deck = with_gmin_steps(job.deck)
                values, reasons, text, stepped = self._attempt(folder, number, deck, job.figures, job.forbidden)
            if reasons:
                self._fail(key, job, folder, reasons, retried, stepped)

            self._store(key, job, values)
            return values
        finally:
            self._folders.release(number)

    # public entry points

    def outcomes(self, jobs, stage=None, stream=None):
        # like run, but a job that stepped gives its SteppedError in its place
        # and the other jobs go on
        return self.run(jobs, keep_stepped=True, stage=stage, stream=stream)

    def _simulate_keeping(self, job, key):
        try:
            return self._simulate(job, key)
        except SteppedError as error:
            return error

    def run(self, jobs, keep_stepped=False, stage=None, stream=None):
        progress = Progress(stage or STAGE, len(jobs), stream)
        try:
            results = self._run(jobs, keep_stepped, progress)
        except KeyboardInterrupt:
            # the command prints the interrupt itself, so only a line drawn
            # on a terminal is finished here
            if progress.live:
                progress.end(stopped=True)
            raise
        except BaseException:
            progress.end(stopped=True)
            raise
        progress.end()
        return results

    @staticmethod
    def _count(progress, future, count):
        if future.cancelled():
            return
        if future.exception() is None and not isinstance(future.result(), SteppedError):
            progress.ran += count
        else:
            progress.failed += count

    def _run(self, jobs, keep_stepped, progress):
        # identical jobs share one run, and cache hits start none
        simulate = self._simulate_keeping if keep_stepped else self._simulate
        for job in jobs:
            check_threads(job.deck)
        results = [None] * len(jobs)
        groups = {}
        for index, job in enumerate(jobs):
            key = self.key(job)
            cached = self._load(key, job)
            if cached is None:
                groups.setdefault((key, job.figures), []).append(index)
            else:
                results[index] = cached
                progress.cached += 1
        progress.show()
        if not groups:
            return results

        executor = ThreadPoolExecutor(max_workers=self.jobs, initializer=block_interrupt)
        futures = {}
        try:
            for (key, _), indices in groups.items():
                futures[executor.submit(simulate, jobs[indices[0]], key)] = indices

            # runs are counted here on the calling thread, as wait returns,
            # because a done callback may still be running on its worker then
            running = set(futures)
            failed = False
            while running and not failed:
                done, running = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    self._count(progress, future, len(futures[future]))
                    progress.show()
                failed = any(future.exception() for future in done if not future.cancelled())

            # on a failure, jobs not yet started are cancelled and those running
            # finish, so that no ngspice outlives the call, and the failure of
            # the earliest job in the list is raised
            if failed:
                for future in running:
                    future.cancel()
                for future in wait(running).done:
                    self._count(progress, future, len(futures[future]))
                failures = [
                    (min(indices), future.exception())
                    for future, indices in futures.items()
                    if not future.cancelled() and future.exception() is not None
                ]
                raise min(failures, key=lambda failure: failure[0])[1]

            for future, indices in futures.items():
                outcome = future.result()
                for index in indices:
                    results[index] = outcome if isinstance(outcome, SteppedError) else dict(outcome)
        except KeyboardInterrupt:
            self._stop(futures)
            raise
        finally:
            executor.shutdown(wait=True, cancel_futures=True)
            self._stopping = False
        return results

    def _stop(self, futures):
        # on an interrupt no job starts and every ngspice running is killed,
        # and the workers are waited for, so that none outlives the call
        with self._children_lock:
            self._stopping = True
            for process in self._children:
                process.kill()
        for future in futures:
            future.cancel()
        wait(futures)
