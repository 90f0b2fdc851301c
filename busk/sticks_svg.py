"""Stick diagram as SVG."""

from busk.routing import Geometry
from busk.sticks import NM, Sticks

SVG_SCALE = 60
SVG_COLOURS = {"n": "#3a9d23", "p": "#b5651d", "poly": "#d62728", "met1": "#1f77b4", "met2": "#9467bd", "li1": "#7f7f7f"}


def to_svg(sticks: Sticks, template) -> str:
    geometry = Geometry(sticks, template)
    height = sticks.height

    def px(value):
        return f"{value * SVG_SCALE / NM:.1f}"

    def py(value):
        return f"{(height - value) * SVG_SCALE / NM:.1f}"

    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{px(sticks.width)}" height="{px(height)}" '
        f'viewBox="0 0 {px(sticks.width)} {px(height)}">',
        f"<!-- {sticks.cell} stick diagram, drawn by busk.sticks -->",
        f'<rect x="0" y="0" width="{px(sticks.width)}" height="{px(height)}" fill="white" stroke="black"/>',
    ]

    # Draw the diffusion rows
    for diff in sticks.diffs:
        low, high = geometry.band(diff.row, diff.width)
        lines.append(
            f'<rect x="{px(diff.x0)}" y="{py(high)}" width="{px(diff.x1 - diff.x0)}" height="{px(high - low)}" '
            f'fill="{SVG_COLOURS[diff.row]}" fill-opacity="0.35"/>'
        )

    # Draw gates and contacts as sticks
    for gate in sticks.gates:
        low = geometry.n_bottom if gate.n else geometry.p_top - gate.p.width
        high = geometry.p_top if gate.p else geometry.n_bottom + gate.n.width
        lines.append(
            f'<line x1="{px(gate.x)}" y1="{py(low)}" x2="{px(gate.x)}" y2="{py(high)}" '
            f'stroke="{SVG_COLOURS["poly"]}" stroke-width="3"/>'
        )
    for contact in sticks.contacts:
        low, high = geometry.band(contact.row, contact.width)
        y = (low + high) // 2
        lines.append(f'<circle cx="{px(contact.x)}" cy="{py(y)}" r="4" fill="black"/>')
        lines.append(f'<text x="{px(contact.x)}" y="{py(y - 150)}" font-size="9" text-anchor="middle">{contact.net}</text>')

    # Draw the met1 tracks, li1 levels and met2 spines
    for wire in sticks.wires:
        y = geometry.track_y(wire.track)
        colour = SVG_COLOURS["met1" if wire.track > 0 else "li1"]
        lines.append(
            f'<line x1="{px(wire.x0)}" y1="{py(y)}" x2="{px(wire.x1)}" y2="{py(y)}" '
            f'stroke="{colour}" stroke-width="2"/>'
        )
        lines.append(f'<text x="{px(wire.x0)}" y="{py(y + 40)}" font-size="9">{wire.net}</text>')
    for spine in sticks.spines:
        lines.append(
            f'<line x1="{px(spine.x)}" y1="{py(spine.y0)}" x2="{px(spine.x)}" y2="{py(spine.y1)}" '
            f'stroke="{SVG_COLOURS["met2"]}" stroke-width="2" stroke-dasharray="4 2"/>'
        )
        lines.append(f'<text x="{px(spine.x)}" y="{py(spine.y1 - 60)}" font-size="9">{spine.net or spine.name}</text>')
    for pin in sticks.pins:
        x0, y0, x1, y1 = pin.rect
        lines.append(
            f'<rect x="{px(x0)}" y="{py(y1)}" width="{px(x1 - x0)}" height="{px(y1 - y0)}" '
            f'fill="none" stroke="black" stroke-width="1.5"/>'
        )
        lines.append(f'<text x="{px(x0)}" y="{py(y1 + 40)}" font-size="10">{pin.name}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"
