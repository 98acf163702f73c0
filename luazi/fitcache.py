# ----------------------------------------------------------------------
# fitcache.py  block fit shared between benches at one corner
# ----------------------------------------------------------------------

import dataclasses
import fcntl
import hashlib
import json
import os
import re
import tempfile
import time
from pathlib import Path

from . import model

VARIABLE = "LUAZI_FIT_CACHE"
PACKAGE  = Path(__file__).resolve().parent
ROOT     = PACKAGE.parent
SCHEME   = "luazi fit cache 1"

# fit_corner reads these besides its arguments
CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SPICE_USERINIT_DIR")

BENCH_LINE = re.compile(r"\* The cells of bench \S+\s*")
INCLUDE    = re.compile(r"^\s*\.(include|inc|lib)\s+(.*?)\s*$", re.IGNORECASE)


class FitCacheError(model.ModelError):
    pass


@dataclasses.dataclass(frozen=True)
class Outcome:
    key: str | None
    loaded: bool
    wait_s: float = 0.0
    computed_in: str = ""

    def lines(self):
        if self.key is None:
            return ["fit_shared = 0", f"fit computed here, since {VARIABLE} is not set"]
        if self.loaded:
            text = f"fit cache entry {self.key} loaded, computed in {self.computed_in}"
        else:
            text = f"fit cache entry {self.key} computed here"
        return [f"fit_shared = {int(self.loaded)}", f"fit_wait_s = {self.wait_s:.0f}", text]


# ---------------------------------------------------------------- key
def _include_target(line, source, root):
    """The file a .include or .lib line of SOURCE names, or None for any other line."""
    match = INCLUDE.match(line)
    if not match:
        return None
    rest = match.group(2)
    if rest and rest[0] in "\"'":
        end = rest.find(rest[0], 1)
        if end < 0:
            raise FitCacheError(f"{source}: unclosed quote in '{line.strip()}'")
        name = rest[1:end]
    else:
        words = rest.split()
        # a bare .lib NAME opens a section inside a library file
        if match.group(1).lower() == "lib" and len(words) < 2:
            return None
        if not words:
            raise FitCacheError(f"{source}: '{line.strip()}' names no file")
        name = words[0]
    path = Path(name)
    if not path.is_absolute():
        beside = Path(source).parent / path
        path = beside if beside.exists() else root / path
    return path.resolve()


def _included(text, source, root, seen, parts):
    for line in text.splitlines():
        path = _include_target(line, source, root)
        if path is None or path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise FitCacheError(f"{source} includes {path}, which does not exist")
        if not path.is_relative_to(root):
            parts.append(("kit file", str(path)))
            continue
        body = path.read_text(errors="replace")
        parts.append(("project file", str(path.relative_to(root))))
        parts.append(("contents", body))
        _included(body, path, root, seen, parts)


def _cells_text(netlist):
    lines = Path(netlist).read_text(errors="replace").splitlines(keepends=True)
    if lines and BENCH_LINE.fullmatch(lines[0].rstrip("\n")):
        lines = lines[1:]
    return "".join(lines)


def _package_sources(package):
    files = sorted(path for path in Path(package).rglob("*.py") if "__pycache__" not in path.parts)
    if not files:
        raise FitCacheError(f"{package} holds no Python sources")
    for path in files:
        yield str(path.relative_to(package)), path.read_bytes()


def fit_key(header, netlist, options=None, fitter=None, *, package=None, root=None, environment=None):
    """Hash of everything that decides a fit: texts, included project files, package sources and arguments."""
    fitter = fitter or model.fit_corner
    package = PACKAGE if package is None else package
    root = ROOT if root is None else root
    environment = os.environ if environment is None else environment
    header, netlist, root = Path(header).resolve(), Path(netlist).resolve(), Path(root).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise FitCacheError(f"{path} does not exist")

    parts = [("scheme", SCHEME), ("fitter", f"{fitter.__module__}.{fitter.__qualname__}")]
    try:
        parts.append(("options", json.dumps(options or {}, sort_keys=True)))
    except (TypeError, ValueError) as fault:
        raise FitCacheError(f"the fit's options can't be keyed: {fault}") from None
    for name in CORNER_VARIABLES:
        parts.append((name, environment.get(name, "\0unset")))
    userinit = environment.get("SPICE_USERINIT_DIR")
    if userinit and (Path(userinit) / ".spiceinit").is_file():
        parts.append((".spiceinit", (Path(userinit) / ".spiceinit").read_text(errors="replace")))

    seen = set()
    header_text = header.read_text(errors="replace")
    parts.append(("header", header_text))
    _included(header_text, header, root, seen, parts)
    cells = _cells_text(netlist)
    parts.append(("cells", cells))
    _included(cells, netlist, root, seen, parts)
    for name, body in _package_sources(package):
        parts.append(("source " + name, body))

    digest = hashlib.sha256()
    for label, value in parts:
        data = value if isinstance(value, bytes) else value.encode()
        digest.update(f"{label}\0{len(data)}\0".encode())
        digest.update(data)
    return digest.hexdigest()


# ---------------------------------------------------------------- entries
def _parse_entry(text, path, key):
    try:
        raw = json.loads(text)
    except ValueError as fault:
        raise FitCacheError(f"{path}: garbled fit cache entry ({fault})") from None
    if not isinstance(raw, dict) or set(raw) != {"key", "computed_in", "fit"}:
        raise FitCacheError(f"{path}: not a fit cache entry")
    if raw["key"] != key:
        raise FitCacheError(f"{path}: holds the entry of key {raw['key']!r}, not {key}")
    fields = {field.name for field in dataclasses.fields(model.CornerFit)}
    if not isinstance(raw["fit"], dict) or set(raw["fit"]) != fields:
        raise FitCacheError(f"{path}: the fit's fields are missing or unknown")
    try:
        fit = model.CornerFit(**raw["fit"])
        fit.check()
    except model.ModelError as fault:
        raise FitCacheError(f"{path}: {fault}") from None
    return fit, str(raw["computed_in"])


def _write_entry(path, text):
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.stem + ".", suffix=".tmp")
    try:
        os.fchmod(handle, 0o644)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# ---------------------------------------------------------------- shared fit
def corner_fit(header, netlist, folder, fitter=None, **options):
    """The corner's fit and its Outcome, from the cache named by LUAZI_FIT_CACHE where it is set.

    The first bench to ask for a key holds that key's lock while it fits, and
    a bench asking meanwhile waits on the lock and then loads the entry. Both
    then use the fit as read back from the entry's text."""
    fitter = fitter or model.fit_corner
    cache = os.environ.get(VARIABLE, "")
    if not cache:
        return fitter(header, netlist, folder, **options), Outcome(key=None, loaded=False)
    cache = Path(cache)
    if not cache.is_absolute():
        raise FitCacheError(f"{VARIABLE} must be an absolute path, not {str(cache)!r}")
    try:
        cache.mkdir(parents=True, exist_ok=True)
    except OSError as fault:
        raise FitCacheError(f"{VARIABLE}: {fault}") from None

    key = fit_key(header, netlist, options, fitter)
    entry = cache / f"{key}.json"
    started = time.monotonic()
    with open(cache / f"{key}.lock", "a") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(f"fit cache entry {key} is being computed by another bench; waiting", flush=True)
            fcntl.flock(lock, fcntl.LOCK_EX)
        waited = time.monotonic() - started

        if entry.exists():
            try:
                text = entry.read_text()
            except (OSError, UnicodeDecodeError) as fault:
                raise FitCacheError(f"{entry}: {fault}") from None
            fit, computed_in = _parse_entry(text, entry, key)
            return fit, Outcome(key=key, loaded=True, wait_s=waited, computed_in=computed_in)

        fit = fitter(header, netlist, folder, **options)
        text = json.dumps({"key": key, "computed_in": str(Path(folder).resolve()),
                           "fit": dataclasses.asdict(fit)}, indent=1)
        _write_entry(entry, text)
        fit, _ = _parse_entry(text, entry, key)
        return fit, Outcome(key=key, loaded=False, wait_s=waited)
