"""Rows of signoff/pending that mark tests."""

import pytest

from sahel_gmid.design import ROOT

PENDING = ROOT / "signoff" / "pending"


def pending_rows():
    if not PENDING.is_file():
        raise FileNotFoundError(PENDING)
    return {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}


def miss_marks(name):
    """A strict expected failure while the row sahel:miss:NAME stands in signoff/pending."""
    row = f"sahel:miss:{name}"
    if row in pending_rows():
        return [pytest.mark.xfail(strict=True, reason=f"{row} in signoff/pending")]
    return []
