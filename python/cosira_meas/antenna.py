"""Violations in a report of the kit's antenna deck."""

import xml.etree.ElementTree as ElementTree
from collections import Counter


def violations(path, cell):
    """{rule: count} of the items in a KLayout report database (.lyrdb) of the antenna deck for cell.

    Raises on a missing or garbled report, one whose top cell is another, or one with no items section.
    """
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path} is no report database: {error}") from None
    if root.tag != "report-database":
        raise ValueError(f"{path} is no report database (its root is {root.tag})")
    top = root.findtext("top-cell")
    if top != cell:
        raise ValueError(f"{path} reports on {top!r}, not {cell}")
    items = root.find("items")
    if items is None:
        raise ValueError(f"{path} has no items section")
    counts = Counter()
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise ValueError(f"{path} holds an item with no rule")
        counts[category.strip("'")] += 1
    return dict(counts)
