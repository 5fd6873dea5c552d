"""Rectangles on named layers, in um, with the net they carry. The router and the layout writer share them."""

from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str | None = None

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @classmethod
    def centred(cls, layer: str, cx: float, cy: float, w: float, h: float, net: str | None = None) -> "Rect":
        return cls(layer, round(cx - w / 2, 4), round(cy - h / 2, 4), round(cx + w / 2, 4), round(cy + h / 2, 4), net)

    @classmethod
    def span(cls, layer: str, xa: float, ya: float, xb: float, yb: float, net: str | None = None) -> "Rect":
        return cls(layer, round(min(xa, xb), 4), round(min(ya, yb), 4), round(max(xa, xb), 4),
                   round(max(ya, yb), 4), net)

    def gap(self, other: "Rect") -> float:
        """Euclidean distance between the two rectangles; negative-free, 0 when touching or overlapping."""
        dx = max(other.x1 - self.x2, self.x1 - other.x2, 0.0)
        dy = max(other.y1 - self.y2, self.y1 - other.y2, 0.0)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, other: "Rect") -> bool:
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2

    @property
    def area(self) -> float:
        return (self.x2 - self.x1) * (self.y2 - self.y1)
