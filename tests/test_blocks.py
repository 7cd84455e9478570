"""The block registry (issue 16): block types are the folders of src/trio_ohm/blocks/, the shared flow names none of
them, and the CLI reaches every stage through the registry."""
from __future__ import annotations

import re
from pathlib import Path

import pytest
from click.testing import CliRunner

from trio_ohm import blocks, spice
from trio_ohm.block import load_spec
from trio_ohm.cli import main
from trio_ohm.errors import UsageError

SRC = Path(blocks.__file__).resolve().parents[1]           # src/trio_ohm


def test_registry_finds_every_block_folder():
    folders = sorted(p.name for p in (SRC / "blocks").iterdir() if (p / "__init__.py").is_file())
    names = [b.name for b in blocks.all_blocks()]
    assert names == folders and {"vcr", "opamp"} <= set(names)
    variants = [v for b in blocks.all_blocks() for v in b.names()]
    assert len(variants) == len(set(variants))              # a variant name builds one block type only
    for b in blocks.all_blocks():
        for v in b.names():
            assert blocks.for_variant(v) is b


def lines_matching(pattern: str, outside: tuple) -> list[str]:
    """file:line: text of every line of src/trio_ohm matching pattern, in modules outside the given folders."""
    hits = []
    for f in SRC.rglob("*.py"):
        if any((SRC / d) in f.parents for d in outside):
            continue
        hits += [f"{f.relative_to(SRC)}:{n}: {line.strip()}"
                 for n, line in enumerate(f.read_text().splitlines(), 1) if re.search(pattern, line)]
    return hits


def test_shared_stages_name_no_block():
    """Outside src/trio_ohm/blocks/ no module imports or names a block folder (the registry finds them)."""
    assert lines_matching(r"blocks[./](vcr|opamp)\b", ("blocks",)) == []


def test_template_names_are_unique():
    """spice.render looks a template up by name over the shared folder and every block's: no name twice."""
    seen: dict[str, Path] = {}
    clashes = []
    for folder in spice.template_folders():
        for f in folder.rglob("*.j2"):
            name = str(f.relative_to(folder))
            if name in seen:
                clashes.append((name, seen[name], folder))
            seen[name] = folder
    assert len(spice.template_folders()) >= 2 and clashes == []


def test_block_specs_are_complete():
    """Every spec row is read from a bench of its spec (or names the stage that measures it)."""
    for b in blocks.all_blocks():
        if b.spec_file is None:
            continue
        spec = b.spec()
        assert spec["rows"] and spec["benches"]
        for name, row in spec["rows"].items():
            assert "measured_by" in row or row["bench"] in spec["benches"], (b.name, name)
            assert row.get("min") is not None or row.get("max") is not None, (b.name, name)


def assert_spec_refused(tmp_path, dc_entry: str, row_bench: str, match: str) -> None:
    """A spec with one bench `dc` (entry dc_entry) and one row reading row_bench is one UsageError matching `match`."""
    f = tmp_path / "spec.yaml"
    f.write_text(f"conditions: {{temperatures: [27]}}\nbenches: {{dc: {dc_entry}}}\n"
                 f"rows: {{r: {{figure: x, unit: '', min: 1, bench: {row_bench}, reads: y}}}}\n")
    with pytest.raises(UsageError, match=match):
        load_spec(f)


def test_a_spec_row_without_its_bench_is_refused(tmp_path):
    assert_spec_refused(tmp_path, "{cost: 1}", "ac", "row r names no bench")


def test_a_bench_only_at_a_condition_runs_there_alone(tmp_path):
    """The VCR's datasheet curves (thd_sweep, only_at: nominal) run at typ 27 C only; the row benches everywhere.
    An only_at that names no condition is one UsageError line."""
    from trio_ohm import verify
    spec = blocks.for_variant("gain-set").spec()
    jobs = verify.plan(spec, ["typ", "ss"], [-40, 27], 0, 11)
    assert sorted(j.key for j in jobs if j.bench == "thd_sweep") == ["thd_sweep/typ/27"]
    assert len([j for j in jobs if j.bench == "tran"]) == 4
    assert not [j for j in verify.plan(spec, ["ss"], [27], 0, 11) if j.bench == "thd_sweep"]
    assert_spec_refused(tmp_path, "{cost: 1, only_at: nominal}", "dc", "only_at 'nominal' names no condition")


def test_rows_scoped_to_a_variant_stay_out_of_the_others(tmp_path):
    """A row and bench with `variants:` enter that variant's spec only, after the common rows (whose numbers do not
    move); a row reading a bench scoped narrower than itself is refused."""
    vcr = blocks.for_variant("gain-set")
    common, ln = vcr.spec("gain-set"), vcr.spec("gain-set-ln")
    assert "noise_lf" not in common["benches"] and not any(k.startswith("noise_") for k in common["rows"])
    assert list(ln["rows"])[:len(common["rows"])] == list(common["rows"])
    assert {"noise_10hz", "noise_100khz"} <= set(ln["rows"]) and "noise_lf" in ln["benches"]
    assert vcr.spec() == common
    assert_spec_refused(tmp_path, "{cost: 1, variants: [a]}", "dc", "runs for \\['a'\\] only")


def test_opamp_builds_through_the_registry_and_names_its_scripts():
    op = blocks.for_variant("opamp")
    from trio_ohm.blocks.opamp.block import build
    assert op.stage("build") is build
    r = CliRunner().invoke(main, ["size", "--use", "opamp"])
    assert r.exit_code == 2 and "has no size stage on the shared flow; run: python src/trio_ohm/blocks/opamp/size.py" \
        in r.output


def test_verify_refuses_a_build_that_records_no_variant(tmp_path):
    b = tmp_path / "opamp_build"
    b.mkdir()
    (b / "build.json").write_text('{"cell": "opamp", "area_um2": 1.0}\n')
    r = CliRunner().invoke(main, ["verify", str(b)])
    assert r.exit_code == 2 and "records no variant" in r.output


def test_shared_stages_reach_the_kit_through_the_kit_object():
    """Outside kits/ and the block folders, no module imports a kit's modules: process facts come from the kit
    object (get_kit(), kit.layout) passed down (issue 16)."""
    assert lines_matching(r"import sg13g2_layout|sg13g2_layout import|kits\.sg13g2 import", ("blocks", "kits")) == []


def test_kit_layout_facts_come_from_the_kit_tables():
    """Layers from the kit's layer table and rules from its DRC rule table: what the generator draws with."""
    from trio_ohm.kits import get_kit
    T = get_kit().layout
    layers, rules = T.kit_layers(), T.kit_rules()
    assert T.L["metal1_text"] == layers["Metal1.text"] == (8, 25)
    assert all(T.L[k] == layers[n] for k, n in T.LAYER_NAMES.items())
    assert all(T.R[k] == rules[n] for k, n in T.RULE_NAMES.items()) and T.R["nbl_c"] == 3.2
    assert T.DENSITY["metal1"] == (rules["M1_j"], rules["M1_k"]) == (0.35, 0.6)


@pytest.mark.parametrize("block", ["opamp", "gvcpr"])
def test_a_build_refuses_the_options_its_block_does_not_read(tmp_path, block):
    r = CliRunner().invoke(main, ["build", block, "--pairs", "2", "--no-layout", "-o", str(tmp_path / "op")])
    assert r.exit_code == 2 and f"block '{block}' takes no --pairs, --no-layout in its build" in r.output
    assert not (tmp_path / "op").exists()


def test_commands_on_an_opamp_build_without_views_say_rebuild(tmp_path):
    """An op-amp build folder made before the op-amp joined the shared runner (build.json records its variant but
    no views): verify, views and signoff each say to rebuild it in one line (no traceback, nothing written);
    check-layout says it reads the VCR pair."""
    b = tmp_path / "op"
    b.mkdir()
    (b / "build.json").write_text('{"cell": "opamp", "area_um2": 17912.0, "variant": "opamp"}\n')
    for args, want in ((["verify", str(b)], "names no views"),
                       (["signoff", str(b), "-o", str(tmp_path / "so")], "names no views"),
                       (["views", str(b)], "names no views"),
                       (["check-layout", str(b)], "holds a build of block 'opamp'; check-layout reads the VCR pair")):
        r = CliRunner().invoke(main, args)
        assert r.exit_code == 2 and want in r.output and r.output.count("\n") == 1, (args, r.output)
        assert "check-layout" in args or f"rebuild with: trio-ohm build opamp -o {b}" in r.output
    assert sorted(p.name for p in tmp_path.iterdir()) == ["op"]
