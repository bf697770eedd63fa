#!/usr/bin/env python3
# ---------------------------------------------------------------
# doc_paths.py  absolute machine paths in committed documents
# ---------------------------------------------------------------
import pathlib
import re
import struct
import subprocess
import sys
import tempfile
import zlib

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# A leading slash or ~/ opens a path only after the start of a line, a
# space or punctuation that can stand in front of a path (quote, bracket,
# "=" of an option, table bar), so fractions (mV/V), URLs and paths
# under $PDK_ROOT are left alone. The roots of a machine are caught
# after anything but a word character, also inside a file URL.
PATH_TOKEN = re.compile(r"(?:^|(?<=[\s`'\"(\[{=,;|*]))(?:~?/)[A-Za-z0-9_.~+-][^\s`'\")\]},;|*]*")
MACHINE_ROOT = re.compile(r"(?<![\w.-])/(?:tmp|work|home|root|opt|usr|var|mnt|srv|scratch)(?:/|\b)")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class Unreadable(Exception):
    pass


def png_texts(data):
    if not data.startswith(PNG_SIGNATURE):
        raise Unreadable("no PNG signature")
    texts, position = [], len(PNG_SIGNATURE)
    while True:
        if position + 12 > len(data):
            raise Unreadable("truncated chunk at byte %d" % position)
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if len(body) != length:
            raise Unreadable("truncated %s chunk" % kind.decode("latin-1"))
        try:
            if kind == b"tEXt":
                key, text = body.split(b"\0", 1)
                texts.append((key + b" " + text).decode("latin-1"))
            elif kind == b"zTXt":
                key, rest = body.split(b"\0", 1)
                texts.append((key + b" " + zlib.decompress(rest[1:])).decode("latin-1"))
            elif kind == b"iTXt":
                key, rest = body.split(b"\0", 1)
                compressed, rest = rest[0], rest[2:]
                _, rest = rest.split(b"\0", 1)
                _, text = rest.split(b"\0", 1)
                text = zlib.decompress(text) if compressed else text
                texts.append(key.decode("latin-1") + " " + text.decode("utf-8"))
        except (ValueError, zlib.error, UnicodeDecodeError) as error:
            raise Unreadable("garbled %s chunk: %s" % (kind.decode("latin-1"), error)) from None
        if kind == b"IEND":
            return texts
        position += 12 + length


def file_lines(path):
    data = path.read_bytes()
    if path.suffix.lower() == ".png":
        return [line for text in png_texts(data) for line in text.splitlines()]
    try:
        return data.decode("utf-8").splitlines()
    except UnicodeDecodeError:
        raise Unreadable("neither text nor PNG") from None


def findings(path):
    found = []
    for number, line in enumerate(file_lines(path), 1):
        tokens = PATH_TOKEN.findall(line) + MACHINE_ROOT.findall(line)
        if tokens:
            found.append((number, line.strip(), tokens))
    return found


def committed_documents():
    listed = subprocess.run(["git", "ls-files", "-z", "--", "doc", "README.md"], cwd=ROOT,
                            capture_output=True, check=True).stdout.decode().split("\0")
    files = [ROOT / name for name in listed if name]
    if ROOT / "README.md" not in files or not any(name.startswith("doc/") for name in listed):
        raise Unreadable("git lists no README.md or nothing under doc/")
    return files


def png_with(texts):
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    image = zlib.compress(b"\0\0")
    body = chunk(b"IHDR", header)
    for kind, key, text in texts:
        if kind == b"tEXt":
            body += chunk(kind, key + b"\0" + text)
        elif kind == b"zTXt":
            body += chunk(kind, key + b"\0\0" + zlib.compress(text))
        else:
            body += chunk(kind, key + b"\0\1\0\0\0" + zlib.compress(text))
    return PNG_SIGNATURE + body + chunk(b"IDAT", image) + chunk(b"IEND", b"")


failed = 0


def report(passed, name, reason=""):
    global failed
    if passed:
        print("pass  %s" % name)
    else:
        failed += 1
        print("FAIL  %s  %s" % (name, reason))


def check_case(name, path, flagged):
    try:
        found = findings(path)
    except Unreadable as error:
        report(False, name, "unreadable: %s" % error)
        return
    lines = [number for number, line in enumerate(file_lines(path), 1) if line.strip()]
    wanted = lines if flagged else []
    caught = [number for number, _, _ in found]
    missed = sorted(set(wanted) - set(caught))
    extra = sorted(set(caught) - set(wanted))
    report(not missed and not extra, name,
           "lines %s not caught" % missed if missed else "lines %s caught" % extra)


# planted and clean cases
# Every line of the planted case names an absolute path, and no line of
# the clean case does. The PNG cases carry the same lines in text chunks.
planted = CASES / "doc_paths_planted.md"
clean = CASES / "doc_paths_clean.md"
check_case("planted_text", planted, True)
check_case("clean_text", clean, False)
with tempfile.TemporaryDirectory() as folder:
    for name, source, flagged in [("planted_png", planted, True), ("clean_png", clean, False)]:
        lines = [line.encode() for line in source.read_text().splitlines() if line.strip()]
        kinds = [b"tEXt", b"zTXt", b"iTXt"]
        figure = pathlib.Path(folder) / (name + ".png")
        figure.write_bytes(png_with([(kinds[index % 3], b"Comment", line) for index, line in enumerate(lines)]))
        check_case(name, figure, flagged)
    broken = pathlib.Path(folder) / "truncated.png"
    broken.write_bytes(png_with([])[:-6])
    try:
        findings(broken)
        report(False, "truncated_png", "read as a whole PNG")
    except Unreadable:
        report(True, "truncated_png")

# committed documents
try:
    documents = committed_documents()
except (OSError, subprocess.CalledProcessError, Unreadable) as error:
    report(False, "committed_documents", "cannot list them: %s" % error)
    documents = []
clean_files = 0
for path in documents:
    name = path.relative_to(ROOT).as_posix()
    try:
        found = findings(path)
    except (OSError, Unreadable) as error:
        report(False, name, "unreadable: %s" % error)
        continue
    for number, line, tokens in found:
        report(False, name, "line %d names %s: %s" % (number, ", ".join(tokens), line[:120]))
    clean_files += not found
if documents:
    report(clean_files == len(documents), "committed_documents",
           "%d of %d files name an absolute path" % (len(documents) - clean_files, len(documents)))

print("doc_paths: %s" % ("no absolute path" if failed == 0 else "%d failure(s)" % failed))
sys.exit(1 if failed else 0)
