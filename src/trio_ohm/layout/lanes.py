"""Routing channels: Metal2 tracks ("lanes") between two rows (or a row and a tap), on a pitch.

A channel collects connection points (net, x, the side they come from). Every net becomes one segment (its
leftmost to its rightmost point, and on to its spine); segments that do not overlap share a lane. Lanes of the
nets reached only from below lie lowest, those reached from both sides in the middle, those reached only from
above on top, so that an M1 stub crosses as few foreign vias as possible. Every crossing left is found
(conflicts); the channel tries the other lane orders, and when a crossing stays, the net reached from both
sides (one with a spine, so both halves still meet) gets a segment per side. No geometry beyond x and lane
offsets: the builder places the channel in y. A channel is given the kit's rules (track width and pitch, via,
shortest track: kit.layout.R) and which nets are quiet (kept in lanes of their own, `in_track_gap` from the rest:
e.g. the VCR's terminal).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from typing import Callable

from ..kits import get_kit


def _not_quiet(net: str) -> bool:
    return False


@dataclass
class Point:
    net: str
    x: float
    side: str            # "lo": from the element below the channel, "hi": from above
    w: float             # stub width
    src: object = None   # what the builder draws the stub from
    tap: bool = False    # straight across the channel to the tap on the far side (no lane)


@dataclass
class Segment:
    net: str
    x0: float
    x1: float
    sides: set = field(default_factory=set)
    lane: int = -1


@dataclass
class Channel:
    name: str
    points: list = field(default_factory=list)
    segments: dict = field(default_factory=dict)   # key (net, or net@side when split) -> Segment
    lanes: list = field(default_factory=list)      # lists of Segment, bottom to top
    offsets: list = field(default_factory=list)    # lane centre offsets from the first lane [um]
    y0: float = 0.0                                # first lane centre (set by the builder)
    split: set = field(default_factory=set)        # nets with a segment per side
    reached: dict = field(default_factory=dict)    # net -> x of its spines (each segment reaches one)
    halves: set = field(default_factory=set)       # nets with a segment per half of the cell (left / right of centre)
    centre: float = 0.0
    rules: dict = field(default_factory=lambda: get_kit().layout.R)   # the kit's layout rules
    quiet: Callable = _not_quiet                   # nets kept in lanes of their own, in_track_gap from the others

    def add(self, net, x, side, w, src=None, tap=False):
        self.points.append(Point(net, x, side, w, src, tap))

    def key(self, p: Point) -> str:
        k = f"{p.net}@{p.side}" if p.net in self.split else p.net
        return k + ("@L" if p.x < self.centre else "@R") if p.net in self.halves else k

    def nets(self) -> set:
        return {s.net for s in self.segments.values()}

    def segments_of(self, net: str) -> list:
        return [s for s in self.segments.values() if s.net == net]

    def reach(self, net: str, xs: list, centre: float | None = None) -> None:
        """Extend every segment of net to its spine: the one of xs it covers, else the nearest; with a centre (the
        pair), a segment wholly on one half reaches a spine on its own half when the net has one there."""
        self.reached[net] = (list(xs), centre)
        for s in self.segments_of(net):
            if any(s.x0 - 1e-6 <= x <= s.x1 + 1e-6 for x in xs):
                continue
            own = [x for x in xs if centre is not None and (x < centre) == (s.x1 < centre)
                   and (s.x1 < centre or s.x0 > centre)]
            x = min(own or xs, key=lambda v: min(abs(v - s.x0), abs(v - s.x1)))
            s.x0, s.x1 = min(s.x0, x), max(s.x1, x)

    def build_segments(self) -> None:
        self.segments = {}
        for p in self.points:
            if p.tap:
                continue
            k = self.key(p)
            s = self.segments.get(k)
            if s is None:
                self.segments[k] = s = Segment(p.net, p.x, p.x)
            s.x0, s.x1 = min(s.x0, p.x), max(s.x1, p.x)
            s.sides.add(p.side)
        for n, (xs, centre) in self.reached.items():
            self.reach(n, xs, centre)

    # ------------------------------------------------------------------ lanes
    def assign(self, splittable=lambda net: False) -> None:
        """Lanes with no stub crossing a foreign via: the best order; then split shared nets until none is left."""
        while True:
            self._assign_once()
            bad = self.conflicts()
            if not bad:
                return
            cand = [n for a, _, b, _ in bad for n in (a, b)
                    if n not in self.split and splittable(n)
                    and any(len(s.sides) == 2 for s in self.segments_of(n))]
            if not cand:
                raise RuntimeError(f"channel {self.name}: stubs too close to foreign vias: {bad[:4]}")
            self.split.add(max(sorted(set(cand), reverse=True), key=cand.count))   # ties: the last by name, not hash order
            self.build_segments()

    def _assign_once(self) -> None:
        classes = {"lo": [], "both": [], "hi": []}
        for s in self.segments.values():
            k = "both" if len(s.sides) == 2 else (next(iter(s.sides)) if s.sides else "both")
            classes[k].append(s)
        groups = [_colour(classes[k], self.rules, self.quiet) for k in ("lo", "both", "hi")]
        options = [_orders(g) for g in groups]
        while _prod(len(o) for o in options) > 600:
            k = max(range(3), key=lambda i: len(options[i]))
            options[k] = [groups[k], groups[k][::-1]]
        best = None
        for order in itertools.product(*options):
            lanes = [lane for g in order for lane in g]
            self._set(lanes)
            n = len(self.conflicts())
            if best is None or n < best[0]:
                best = (n, lanes)
            if n == 0:
                break
        self._set(best[1])

    def _set(self, lanes) -> None:
        self.lanes = lanes
        for i, lane in enumerate(lanes):
            for s in lane:
                s.lane = i
        R = self.rules
        self.offsets = []
        y = 0.0
        for i, lane in enumerate(lanes):
            if i:
                near_in = any(self.quiet(s.net) for s in lane + lanes[i - 1])
                y += R["track_pitch"] + (R["in_track_gap"] if near_in else 0.0)
            self.offsets.append(round(y, 4))

    def lane_of(self, p: Point) -> int:
        return self.segments[self.key(p)].lane

    def lane_y(self, p: Point) -> float:
        return self.y0 + self.offsets[self.lane_of(p)]

    def seg_y(self, s: Segment) -> float:
        return self.y0 + self.offsets[s.lane]

    def height(self) -> float:
        """First to last lane centre [um]."""
        return self.offsets[-1] if self.offsets else 0.0

    def conflicts(self) -> list:
        """Stubs that pass a via of another net, or a stub from the other side, too close in x."""
        R = self.rules
        vh = R["via_w"] / 2 + R["via_enc"]
        n = len(self.lanes)
        reach = max(p.w for p in self.points) / 2 + vh + R["m1_s"] if self.points else 0.0

        def lane(p):
            if p.tap:
                return n if p.side == "lo" else -1
            return self.lane_of(p)
        pts = sorted(self.points, key=lambda p: p.x)
        lanes = [lane(p) for p in pts]
        out = []
        for i, a in enumerate(pts):
            la = lanes[i]
            for j in range(i + 1, len(pts)):
                b = pts[j]
                if b.x - a.x >= reach:
                    break
                if b.net == a.net:
                    continue
                lb = lanes[j]
                d = b.x - a.x
                for p, lp, q, lq in ((a, la, b, lb), (b, lb, a, la)):
                    span = range(0, lp) if p.side == "lo" else range(lp + 1, n)
                    if not q.tap and lq in span and d < p.w / 2 + vh + R["m1_s"]:
                        out.append((p.net, p.x, q.net, q.x))
                if a.side != b.side and d < (a.w + b.w) / 2 + R["m1_s"]:
                    lo, hi = (la, lb) if a.side == "lo" else (lb, la)
                    if lo >= hi:                            # their vertical spans overlap
                        out.append((a.net, a.x, b.net, b.x))
        return out


def _colour(segs: list, R: dict, quiet: Callable) -> list:
    """Greedy interval colouring: segments sorted by left end, each into the first lane it fits (the quiet nets'
    segments only with their own kind, and with in_track_gap to anything else)."""
    lanes: list[list] = []
    for s in sorted(segs, key=lambda s: (s.x0, s.net)):
        for lane in lanes:
            last = lane[-1]
            gap = R["track_pitch"] - R["track_w"]
            if s.x0 - (last.x1 + R["min_track"]) >= gap - 1e-9 and quiet(s.net) == quiet(last.net):
                lane.append(s)
                break
        else:
            lanes.append([s])
    return lanes


def _prod(xs) -> int:
    out = 1
    for x in xs:
        out *= x
    return out


def _orders(lanes: list) -> list:
    """The lane orders tried within a class: every permutation of up to four lanes, else as coloured and reversed."""
    if len(lanes) <= 4:
        return [list(p) for p in itertools.permutations(lanes)]
    return [lanes, lanes[::-1]]
