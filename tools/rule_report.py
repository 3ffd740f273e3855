# ==============================================================================
# rule_report.py                Reads and counts own-rule markers
# ==============================================================================
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

RULES = ("LU.b",
         "M1.wide", "M2.wide", "M3.wide", "M4.wide", "M5.wide",
         "M1.wide10", "M2.wide10", "M3.wide10", "M4.wide10", "M5.wide10",
         "TM2.wide")


class ReportError(Exception):
    pass


NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
POINT  = re.compile(rf"({NUMBER}),({NUMBER})")


def read_report(path, rules):
    """Return {rule: [marker, ...]} from a KLayout .lyrdb report.

    A marker is a list of point lists in um (one for a polygon, two for the
    edges of an edge pair). Every rule named must be a category of the report.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"no report at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is no report: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"{path} is no report database")

    categories = {element.text for element in root.findall("./categories/category/name")}
    missing = [rule for rule in rules if rule not in categories]
    if missing:
        raise ReportError(f"{path} lacks categories {', '.join(missing)}")

    markers = {rule: [] for rule in categories}
    for item in root.findall("./items/item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if category not in markers:
            raise ReportError(f"{path} has an item of unknown category {category!r}")
        for value in item.findall("./values/value"):
            kind, _, text = (value.text or "").partition(":")
            if kind.strip() not in ("polygon", "box", "edge-pair", "edge"):
                raise ReportError(f"{path} has a marker of kind {kind!r}")
            parts = [[(float(x), float(y)) for x, y in POINT.findall(part)]
                     for part in text.split("/")]
            if not all(parts):
                raise ReportError(f"{path} has a marker without points: {value.text!r}")
            markers[category].append(parts)
    return markers


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("rule_report: no report named")
        return 2
    failed = False
    for path in paths:
        try:
            markers = read_report(path, RULES)
        except ReportError as error:
            print(f"rule_report: {error}")
            return 2
        for rule in RULES:
            count = len(markers[rule])
            print(f"{path}: {rule} {count}")
            failed |= count > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
