"""The project's own extraction and LVS of a cell that holds the kit's isolbox.

    python3 -m gunwale.isoextract extract GDS CELL OUT
    python3 -m gunwale.isoextract lvs GDS CELL SCHEMATIC

Magic's extraction rules for IHP SG13G2 read nBuLay as a deep n-well and keep
the p-well over it out of the substrate, so a flat cell extracts its isolated
nmos with the body on the p-well's own net; but they have no isolbox device,
and the kit's isolbox (the p-well to nBuLay and nBuLay to substrate diodes) is
missing from the netlist (architecture, section 3.1). signoff's pex asks for
the project's own netlist of such a cell, and its LVS cannot read a schematic
that lists the isolbox (docs/hv_switch.md). This module fills both gaps with
the field's tools:

- Magic (`scripts/extract_isolbox.tcl`) extracts the flat cell, once with
  devices only and once with every wiring capacitance;
- each isolbox is found in the GDS as the kit's PCell draws it: a Recog.diode
  ring (99/31) that holds the text `isolbox` (63/0). Its size l x w is the
  ring's outer box; its terminals are the nets that Magic gives to a point on
  the p-tap inside the ring (isosub, the isolated p-well), to a point on the
  n-tap of the ring itself (NWell, which sits on nBuLay) and to the substrate
  (bn);
- `extract` writes Magic's netlist with capacitances and one line per isolbox:
  the netlist that signoff simulates (`extracted` of the cell); its MOS lines
  take `pre_layout=0`, as signoff gives Magic's netlists, since the wiring they
  would otherwise estimate is extracted;
- `lvs` compares Magic's devices with one line per isolbox against the
  schematic with Netgen and the kit's setup, and prints `isolbox lvs: match`.

A GDS that cannot be read, a cell that is absent, no isolbox, an isolbox ring
without a hole or without its taps, a Magic or Netgen run that fails or prints
no verdict, and a mismatch each end with a message and exit status 1.

Imports only klayout.db and the standard library, so it runs on the project's
virtual environment and on $PYTHON_EXE, as `make tile` does in signoff's
copies of the project."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .ringcheck import read_layout, Unreadable

ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)
RECOG_DIODE, TEXT = (99, 31), (63, 0)
ROOT = Path(__file__).resolve().parent.parent
TCL = ROOT / 'scripts' / 'extract_isolbox.tcl'
GENERATOR = 'python3 -m gunwale.isoextract'
MINUTES = 10          # a Magic or Netgen run of one cell takes seconds


class IsoError(Exception):
    """Anything that stops the extraction or the comparison."""


def _kit(*parts):
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise IsoError('PDK_ROOT is not set: it names the folder that holds ihp-sg13g2')
    path = Path(root, 'ihp-sg13g2', 'libs.tech', *parts)
    if not path.exists():
        raise IsoError(f"the kit has no {path}")
    return path


def _region(cell, ld):
    li = cell.layout().find_layer(*ld)
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def _texts(cell, ld, word):
    """Points (dbu) of the texts `word` on a layer, in the cell's frame."""
    li = cell.layout().find_layer(*ld)
    points = []
    if li is None:
        return points
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        shape = it.shape()
        if shape.is_text() and shape.text_string.strip().lower() == word:
            points.append((it.trans() * shape.text_trans).disp)
        it.next()
    return points


def _inside_point(region, dbu):
    """A point (um) inside the first polygon of a region: the centre of a trapezoid of it."""
    for poly in region.each():
        for piece in poly.decompose_trapezoids():
            c = piece.bbox().center()
            return round(c.x * dbu, 3), round(c.y * dbu, 3)
    return None


def find_isolboxes(gds, cell_name):
    """[(l um, w um, isosub point, NWell point)] of each isolbox drawn in the cell."""
    try:
        ly = read_layout(gds)
    except Unreadable as e:
        raise IsoError(f"{gds}: cannot read the GDS: {e}") from None
    cell = ly.cell(cell_name)
    if cell is None:
        raise IsoError(f"{gds} holds no cell {cell_name}")
    dbu = ly.dbu
    recog = _region(cell, RECOG_DIODE)
    marks = _texts(cell, TEXT, 'isolbox')
    activ, m1, psd, nwell = (_region(cell, ld) for ld in (ACTIV, METAL1, PSD, NWELL))
    # Magic reads Metal1 over a contact as a contact type: probe plain Metal1 only
    m1 = m1 - _region(cell, CONT).sized(int(round(0.02 / dbu)))
    found = []
    for poly in recog.each():
        ring = db.Region(poly)
        if not any(poly.inside(p) for p in marks):
            continue
        where = f"the isolbox at ({poly.bbox().left * dbu:g}, {poly.bbox().bottom * dbu:g}) um"
        if poly.holes() != 1:
            raise IsoError(f"{where} is no ring: its Recog.diode has {poly.holes()} holes")
        hole = db.Region(db.Polygon(list(poly.each_point_hole(0))))
        ntap = ((activ & nwell & m1) - psd) & ring
        ptap = ((activ & psd & m1) - nwell) & hole
        i_point, s_point = _inside_point(ntap, dbu), _inside_point(ptap, dbu)
        if i_point is None:
            raise IsoError(f"{where} has no n-tap with Metal1 on its NWell ring")
        if s_point is None:
            raise IsoError(f"{where} has no p-tap with Metal1 in its p-well")
        b = poly.bbox()
        found.append((round(b.width() * dbu, 3), round(b.height() * dbu, 3), s_point, i_point))
    if not found:
        raise IsoError(f"{cell_name} in {gds} holds no isolbox (a Recog.diode ring with the text isolbox)")
    return found


def run_magic(gds, cell_name, points, folder):
    """({point name: net}, substrate net) from Magic's extraction in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, ISO_GDS=str(Path(gds).resolve()), ISO_CELL=cell_name,
               ISO_POINTS=' '.join(f"{name} {x} {y}" for name, (x, y) in points.items()))
    rc = _kit('magic', 'ihp-sg13g2.magicrc')
    try:
        out = subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', str(rc), str(TCL)],
                             cwd=folder, env=env, capture_output=True, text=True,
                             timeout=MINUTES * 60, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise IsoError('magic is not on PATH') from None
    except subprocess.TimeoutExpired:
        raise IsoError(f"Magic did not finish in {MINUTES} minutes") from None
    (folder / 'magic.log').write_text(out.stdout + out.stderr)
    errors = re.findall(r'^ISOERROR (.*)$', out.stdout, re.M)
    if errors or 'ISODONE' not in out.stdout:
        raise IsoError(f"Magic failed on {cell_name}: {errors[0] if errors else 'no ISODONE'} "
                       f"(see {folder / 'magic.log'})")
    nets = dict(re.findall(r'^ISONODE (\S+) (\S+)\s*$', out.stdout, re.M))
    missing = [name for name in points if name not in nets]
    if missing:
        raise IsoError(f"Magic named no net at {', '.join(missing)} (see {folder / 'magic.log'})")
    ext = folder / f"{cell_name}.ext"
    sub = re.search(r'^substrate "([^"]+)"', ext.read_text(errors='replace'), re.M) if ext.exists() else None
    if not sub:
        raise IsoError(f"Magic's {ext.name} names no substrate node")
    for spice in ('lvs', 'pex'):
        if not (folder / f"{cell_name}_{spice}.spice").exists():
            raise IsoError(f"Magic wrote no {cell_name}_{spice}.spice (see {folder / 'magic.log'})")
    return nets, sub.group(1)


def _plain(net):
    return net.rstrip('!')


# a capacitor line, with Magic's comment after it where it writes one ('$ **FLOATING')
_CAP = re.compile(r'^C\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*(\$.*)?$')


def _canonical_caps(text):
    """Magic's wiring capacitors in one order whatever the run: Magic writes them in
    the order of a hash table of its own memory addresses, so two extractions of one
    drawing list them differently, and ngspice, which orders its matrix by them, gave
    two builds of one cell two slightly different runs. Each capacitor's two nets are put in
    name order, the lines sorted by nets and value, and numbered again from C0."""
    lines = text.split('\n')
    at = [k for k, line in enumerate(lines) if line.startswith('C')]
    caps = []
    for k in at:
        m = _CAP.match(lines[k])
        if not m:
            raise IsoError(f"unread capacitor line in Magic's netlist: {lines[k]!r}")
        a, b, value, note = m.groups()
        caps.append((min(a, b), max(a, b), value, f" {note.strip()}" if note else ''))
    if at and at != list(range(at[0], at[0] + len(at))):
        raise IsoError("Magic's capacitor lines are not in one block")
    caps.sort()
    for n, (k, (a, b, value, note)) in enumerate(zip(at, caps)):
        lines[k] = f"C{n} {a} {b} {value}{note}"
    return '\n'.join(lines)


def extraction(gds, cell_name, folder, which):
    """The text of Magic's `which` ('lvs' or 'pex') netlist with one line per isolbox."""
    boxes = find_isolboxes(gds, cell_name)
    points = {}
    for k, (_, _, s, i) in enumerate(boxes):
        points[f"s{k}"], points[f"i{k}"] = s, i
    nets, substrate = run_magic(gds, cell_name, points, folder)
    # isosub, NWell and bn: the nets at its p-tap and its ring's n-tap, and the substrate
    lines = [f"XISO{k} {_plain(nets[f's{k}'])} {_plain(nets[f'i{k}'])} {_plain(substrate)} isolbox "
             f"l={l:g}u w={w:g}u" for k, (l, w, _, _) in enumerate(boxes)]
    text = (folder / f"{cell_name}_{which}.spice").read_text(errors='replace')
    if which == 'pex':
        # the wiring is extracted, so the kit's MOS models leave out their own estimate
        # of it (overlap and fringe capacitance), as signoff does with Magic's netlists
        text = re.sub(r'(?im)^(x\S*\s.*\bsg13_[lh]v_[np]mos\b(?!.*\bpre_layout=).*?)\s*$',
                      r'\1 pre_layout=0', text)
    if which == 'pex':
        text = _canonical_caps(text)
    ends = [m.start() for m in re.finditer(r'^\.ends\b', text, re.M)]
    if len(ends) != 1:
        raise IsoError(f"Magic's {cell_name}_{which}.spice holds {len(ends)} .ends lines, not one")
    head = (f"* extracted by {GENERATOR} from {Path(gds).name}: Magic's devices"
            f"{' and wiring capacitances' if which == 'pex' else ''}, and each isolbox from its drawing\n")
    return head + text[:ends[0]] + '\n'.join(lines) + '\n' + text[ends[0]:]


def extract(gds, cell_name, out):
    out = Path(out)
    folder = out.parent / f"{cell_name}_magic"
    out.write_text(extraction(gds, cell_name, folder, 'pex'))
    return [f"isolbox extract: wrote {out}"]


_VERDICT = re.compile(r'^Final result:\s*(.*?)\s*$', re.M)


def netgen_verdict(text):
    """True for a Netgen report whose every final result is a unique match and which
    lists no property error, False otherwise; IsoError for a report without a verdict."""
    verdicts = _VERDICT.findall(text)
    if not verdicts:
        raise IsoError('Netgen printed no final result')
    return (all(v == 'Circuits match uniquely.' for v in verdicts)
            and not re.search(r'property errors', text, re.I))


_SIZE = re.compile(r'\b([lw])\s*=\s*([0-9.]+(?:e[-+]?[0-9]+)?)(u?)', re.I)


def isolbox_sizes(text):
    """Sorted (l um, w um) of the isolbox instances of a SPICE text."""
    sizes = []
    for line in text.replace('\n+', ' ').splitlines():
        words = line.split()
        if not words or not words[0][:1].lower() == 'x' or 'isolbox' not in (w.lower() for w in words):
            continue
        got = {k.lower(): float(v) * (1 if u else 1e6) for k, v, u in _SIZE.findall(line)}
        if set(got) != {'l', 'w'}:
            raise IsoError(f"an isolbox line without its l and w: {line.strip()!r}")
        sizes.append((got['l'], got['w']))
    return sorted(sizes)


SIZE_TOLERANCE = 0.01     # as signoff's LVS compares sizes


def lvs(gds, cell_name, schematic):
    if not Path(schematic).is_file():
        raise IsoError(f"no schematic {schematic}")
    with tempfile.TemporaryDirectory(prefix='isolvs') as tmp:
        folder = Path(tmp)
        layout = folder / 'layout.spice'
        layout.write_text(extraction(gds, cell_name, folder, 'lvs'))
        setup = _kit('netgen', 'ihp-sg13g2_setup.tcl')
        report = folder / 'netgen.out'
        try:
            run = subprocess.run(['netgen', '-batch', 'lvs', f"{layout} {cell_name}",
                                  f"{Path(schematic).resolve()} {cell_name}", str(setup), str(report)],
                                 cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60,
                                 stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise IsoError('netgen is not on PATH') from None
        except subprocess.TimeoutExpired:
            raise IsoError(f"Netgen did not finish in {MINUTES} minutes") from None
        if not report.exists():
            raise IsoError(f"Netgen wrote no report: {(run.stdout + run.stderr)[-400:]}")
        text = report.read_text(errors='replace')
        if not netgen_verdict(text):
            tail = [line for line in text.splitlines() if line.strip()][-12:]
            raise IsoError(f"{cell_name} does not match {schematic}:\n" + '\n'.join(tail))
        # Netgen takes the isolbox for a black box and compares its nets only: its size here
        drawn, wanted = isolbox_sizes(layout.read_text()), isolbox_sizes(Path(schematic).read_text())
        if len(drawn) != len(wanted) or any(abs(a / b - 1) > SIZE_TOLERANCE for d, s in zip(drawn, wanted)
                                            for a, b in zip(d, s)):
            raise IsoError(f"isolbox sizes (l, w um): drawn {drawn}, in {schematic} {wanted}")
    return [f"isolbox lvs: match: {cell_name} in {gds} against {schematic}, the isolbox included"]


COMMANDS = {'extract': (extract, 'GDS CELL OUT'), 'lvs': (lvs, 'GDS CELL SCHEMATIC')}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS or len(argv) != 4:
        print('usage: ' + '; '.join(f"{GENERATOR} {name} {args}" for name, (_, args) in COMMANDS.items()),
              file=sys.stderr)
        return 2
    try:
        lines = COMMANDS[argv[0]][0](*argv[1:])
    except IsoError as e:
        print(f"isolbox {argv[0]}: {e}", file=sys.stderr)
        return 1
    print('\n'.join(lines))
    return 0


if __name__ == '__main__':
    sys.exit(main())
