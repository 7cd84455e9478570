"""Headless PNG of a layout with the kit's layer properties (KLayout LayoutView)."""
from __future__ import annotations

from pathlib import Path

from ..kits.sg13g2 import KIT


def render_png(gds, png, width: int = 1600, height: int = 1200, hide: tuple = (), hide_fill: bool = True) -> Path:
    """Write a PNG of gds (whole top cell). hide: layer sources such as '8/0' to hide; fill hidden by default."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    lyp = KIT.klayout_dir / "tech" / "sg13g2.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if any(lp.source.startswith(h + "@") or lp.source == h for h in hide) or (hide_fill and "/22@" in lp.source):
            lp.visible = False
        it.next()
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png
