"""Piecewise-linear pin waveforms."""

from busk.spice import pwl

# Share of the swing that a slew by the library's thresholds spans
SLEW_SPAN = 0.6

# Ramp of the edges that only set a state up
FAST_RAMP = 20e-12


def ramp(slew: float) -> float:
    """Full-swing time of a straight ramp with this 20 to 80 % slew."""
    return slew / SLEW_SPAN


class Wave:
    """Levels and straight ramps of one source, in time order."""

    def __init__(self, level: float):
        self.points = [(0.0, level)]

    @property
    def level(self) -> float:
        return self.points[-1][1]

    def edge(self, start: float, duration: float, level: float) -> "Wave":
        if start <= self.points[-1][0]:
            raise ValueError(f"edge at {start:.4g} s does not follow the last point at {self.points[-1][0]:.4g} s")
        if duration <= 0:
            raise ValueError("an edge needs a positive ramp")
        if level != self.level:
            self.points.append((start, self.level))
            self.points.append((start + duration, level))
        return self

    def middle(self, start: float, duration: float, level: float) -> "Wave":
        """Edge whose 50 % point lies at start."""
        return self.edge(start - 0.5 * duration, duration, level)

    def alter(self, source: str) -> str:
        points = self.points + [(max(self.points[-1][0], 0.0) + 1.0, self.level)]
        return f"alter @{source}[pwl] = {pwl(points)}"
