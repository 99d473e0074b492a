import hashlib
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from fadeage.kit import ROOT

EXTRACT_DIR = ROOT / "build" / "models"

# Raise this whenever the rules below change what an extract holds, so that older extracts are rewritten.
RULES = 1

KNOWN = {".param", ".option", ".options", ".model", ".subckt"}


class ExtractError(RuntimeError):
    pass


@dataclass
class Statement:
    """One top-level statement of the library, or one whole subcircuit, with the lines that make it up."""

    kind: str
    name: str
    lines: list
    source: Path


def section_body(library, section):
    """The lines between `.lib SECTION` and its `.endl` in the library file, and the line number of the first."""
    if not library.is_file():
        raise ExtractError(f"model library {library} does not exist")
    lines = library.read_text(errors="replace").splitlines()
    found = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            found.append(words[1])
            if words[1].lower() == section.lower():
                break
    else:
        raise ExtractError(f"model library {library} has no section '{section}'; "
                           f"its sections are {', '.join(found) or 'none'}")

    body = []
    for line in lines[number:]:
        words = line.split()
        if words and words[0].lower() == ".endl":
            return body, number + 1
        body.append(line)
    raise ExtractError(f"section '{section}' of {library} has no .endl")


def include_path(source, words, number):
    if len(words) < 2:
        raise ExtractError(f"{source}, line {number}: an include without a file")
    path = (source.parent / words[1].strip("\"'")).resolve()
    if not path.is_file():
        raise ExtractError(f"{source}, line {number}: included file {path} does not exist")
    return path


def statements(source, lines, sources, first=1):
    """The statements of lines from source, which begin at line first, with every include followed in place.

    sources collects each file read, in order, with its content for the stamp."""
    current, comments, depth = None, [], 0
    for number, line in enumerate(lines, start=first):
        text = line.strip()
        words = text.split()
        if not words or text.startswith("*"):
            comments.append(line)
            continue

        # continuation lines keep the comments between them and their statement
        if text.startswith("+"):
            if current is None:
                raise ExtractError(f"{source}, line {number}: a continuation line with no statement before it")
            current.lines += comments + [line]
            comments = []
            continue
        comments = []
        keyword = words[0].lower()

        if depth:
            current.lines.append(line)
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
                if not depth:
                    yield current
                    current = None
            continue

        if current is not None:
            yield current
            current = None

        if keyword in (".include", ".inc"):
            path = include_path(source, words, number)
            content = path.read_bytes()
            sources.append((path, content))
            yield from statements(path, content.decode(errors="replace").splitlines(), sources)
        elif keyword in KNOWN:
            name = words[1].lower() if len(words) > 1 else ""
            current = Statement(keyword, name, [line], source)
            if keyword == ".subckt":
                depth = 1
        else:
            raise ExtractError(f"{source}, line {number}: the extract cannot place this line: {text[:80]}")

    if depth:
        raise ExtractError(f"{source}: subcircuit {current.name} has no .ends")
    if current is not None:
        yield current


def model_name(name):
    """A binned model's name without its bin, as instances refer to it."""
    return re.sub(r"\.\d+$", "", name)


def references(statement):
    """Words of a subcircuit or model that may name another subcircuit or model."""
    defined = {model_name(line.split()[1].lower()) for line in statement.lines[1:]
               if len(line.split()) > 1 and line.split()[0].lower() in (".model", ".subckt")}
    words = set()
    for line in statement.lines[1:]:
        text = line.strip()
        if text and not text.startswith(("*", "+", ".")):
            words.update(word.lower() for word in text.split()[1:])
    return words - defined


def kept_statements(found, devices, where):
    """Every parameter and option statement, the devices' subcircuits and models, and what those name."""
    definitions = {}
    for statement in found:
        if statement.kind in (".subckt", ".model"):
            definitions.setdefault(model_name(statement.name), []).append(statement)
    missing = [device for device in devices if device.lower() not in definitions]
    if missing:
        raise ExtractError(f"{where} defines no subcircuit or model {', '.join(missing)}")

    wanted, queue = set(), [device.lower() for device in devices]
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        wanted.add(name)
        for statement in definitions[name]:
            queue += [word for word in references(statement) if word in definitions]

    # Parameters and options stay whether the devices read them or not, so that ngspice evaluates the
    # same parameters in the same order, redefinitions included. On sky130 they are about 1,700 lines
    # beside 11,000 of the two devices' models.
    return [statement for statement in found
            if statement.kind not in (".subckt", ".model") or model_name(statement.name) in wanted]


def stamp_of(library, section, devices, sources):
    digest = hashlib.sha256(f"{RULES}\n{library}\n{section.lower()}\n{' '.join(devices)}\n".encode())
    for path, content in sources:
        digest.update(f"{path}\n{len(content)}\n".encode())
        digest.update(content)
    return digest.hexdigest()


def header_of(path):
    """The stamp and source files recorded at the top of an existing extract, or None."""
    stamp, sources = None, []
    try:
        with open(path, errors="replace") as handle:
            for line in handle:
                words = line.split()
                if words[:2] == ["*", "stamp"] and len(words) == 3:
                    stamp = words[2]
                elif line.startswith("* source "):
                    sources.append(Path(line[len("* source "):].rstrip("\n")))
                elif not line.startswith("*"):
                    break
    except FileNotFoundError:
        return None
    return (stamp, sources) if stamp and sources else None


def still_current(path, library, section, devices):
    header = header_of(path)
    if header is None:
        return False
    stamp, sources = header
    try:
        contents = [(source, source.read_bytes()) for source in sources]
    except OSError:
        return False
    return stamp == stamp_of(library, section, devices, contents)


def extract_text(library, section, devices):
    library = Path(library).resolve()
    body, first = section_body(library, section)
    sources = [(library, library.read_bytes())]
    found = list(statements(library, body, sources, first))
    kept = kept_statements(found, devices, f"section {section} of {library}")

    lines = [f"* fadeage model extract of section {section} of {library}",
             f"* devices {' '.join(devices)}",
             f"* stamp {stamp_of(library, section, devices, sources)}",
             *(f"* source {path}" for path, _ in sources),
             f".lib {section}"]
    origin = None
    for statement in kept:
        if statement.source != origin:
            origin = statement.source
            lines += ["", f"* from {origin}"]
        lines += statement.lines
    lines += [f".endl {section}", ""]
    return "\n".join(lines)


def write_extract(library, section, devices, folder):
    """The extract of one section of library for the devices, in folder, written only when missing or stale."""
    library = Path(library).resolve()
    folder = Path(folder)
    path = folder / f"{section}.spice"
    if still_current(path, library, section, devices):
        return path

    text = extract_text(library, section, devices)

    # Several workers may write the same extract at once, and each renames a whole file into place. The
    # stamp sits in the extract's own header, so that one rename replaces both together.
    folder.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=folder, prefix=f".{section}.", suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write(text)
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise
    return path


def kit_extract(kit, section, folder=None):
    """The extract of a section of the kit's models for its two device types, under build/models/KIT."""
    folder = Path(folder) if folder else EXTRACT_DIR / kit.name
    return write_extract(kit.model_file, section, (kit.device_n, kit.device_p), folder)
