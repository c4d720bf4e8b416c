"""The kit's SG13G2 Process Specification as text: its pages, its section headings and its rows of
min, target and max. The model and the checks read kit facts from here."""

import functools
import re
from dataclasses import dataclass

import pypdf

from novwind import kit

SPEC_FILE = "libs.doc/doc/SG13G2_os_process_spec.pdf"
SPEC_TITLE = "SG13G2 Process Specification"


@dataclass(frozen=True)
class SpecRow:
    name: str
    minimum: float
    target: float
    maximum: float
    section: str

    @property
    def source(self):
        return f"{SPEC_TITLE}, section {self.section}, row {self.name}"


class SpecParseError(kit.KitError):
    pass


def kit_file(relative, title, pdk_root=None):
    path = kit.kit_root(pdk_root=pdk_root) / relative
    if not path.is_file():
        raise kit.KitError(f"the {title} is missing from the kit")
    return path


def _describe(error):
    # an OSError names the file, and no kit path may reach a report
    if isinstance(error, OSError):
        return error.strerror or type(error).__name__
    return f"{type(error).__name__}: {error}"


@functools.lru_cache(maxsize=None)
def _spec_text(path):
    # pypdf raises many exception types on a damaged file, so every one becomes a kit error
    try:
        reader = pypdf.PdfReader(path)
        pages = [page.extract_text(extraction_mode="layout") for page in reader.pages]
    except Exception as error:
        raise kit.KitError(f"the {SPEC_TITLE} in the kit cannot be read ({_describe(error)})") from error
    return "\f".join(pages)


def spec_text(pdk_root=None):
    """Text of the process specification, one form feed between pages."""
    return _spec_text(str(kit_file(SPEC_FILE, SPEC_TITLE, pdk_root)))


NUMBER = r"(-?\d+(?:\.\d+)?)"
HEADING = re.compile(r"^\s{0,3}(\d+\.\d+)\s+[A-Z][^.]*$")


def _parse_rows(text, names):
    rows = {}
    patterns = {name: re.compile(rf"(?<![\w/]){re.escape(name)}\s+\S+\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\b") for name in names}
    for page in text.split("\f"):
        section = None
        for line in page.split("\n"):
            heading = HEADING.match(line.rstrip())
            if heading:
                section = heading.group(1)
                continue
            for name, pattern in patterns.items():
                match = None if name in rows else pattern.search(line)
                if not match:
                    continue
                if section is None:
                    raise SpecParseError(f"row {name} has no section heading above it on its page of the {SPEC_TITLE}")
                low, target, high = (float(group) for group in match.groups())
                rows[name] = SpecRow(name, low, target, high, section)
    return rows


@functools.lru_cache(maxsize=None)
def _cached_rows(text, names):
    return _parse_rows(text, names)


def read_spec_rows(pdk_root=None, names=()):
    """Min, target and max of the named rows of the process specification."""
    rows = dict(_cached_rows(spec_text(pdk_root), tuple(names)))
    missing = [name for name in names if name not in rows]
    if missing:
        raise SpecParseError(f"rows not found in the {SPEC_TITLE}: {', '.join(missing)}")
    for row in rows.values():
        if not row.minimum <= row.target <= row.maximum or row.minimum <= 0:
            raise SpecParseError(
                f"implausible limits for {row.name} in the {SPEC_TITLE} "
                f"(min {row.minimum:g}, target {row.target:g}, max {row.maximum:g})"
            )
    return rows


def headed_lines(text):
    """Each line of the text that is not a section heading, with the number of the last heading
    above it, or None before the first."""
    section = None
    for line in text.split("\n"):
        heading = HEADING.match(line.rstrip())
        if heading:
            section = heading.group(1)
            continue
        yield section, line
