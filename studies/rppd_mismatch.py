"""rppd unit mismatch from the kit's mismatch cards (docs/rdivider.md, "The unit").

    python3 studies/rppd_mismatch.py OUTFILE

writes a deck of 100 rppd instances of each of four sizes (w x l in um: 1 x 17,
2 x 34, 4 x 68 and the divider's unit 4 x 69.17, all near 4.5 kohm) at section
res_typ_mismatch of cornerRES.lib, 27 C, seed 1, runs it in ngspice with one
thread, and prints, for each size, the mean resistance and the relative sigma over
its 100 instances, and sigma x sqrt(w l) (the area constant). Standard library
only; needs ngspice and PDK_ROOT."""
import os
import shutil
import subprocess
import sys
import tempfile

SIZES = [(1, 17), (2, 34), (4, 68), (4, 69.17)]
COUNT = 100


def deck():
    lines = ['rppd mismatch study', '.lib cornerRES.lib res_typ_mismatch', '.option seed=1', '.temp 27']
    for j, (w, l) in enumerate(SIZES):
        for i in range(COUNT):
            lines += [f'V{j}_{i} n{j}_{i} 0 1', f'XR{j}_{i} n{j}_{i} 0 0 rppd w={w}u l={l}u']
    lines += ['.control', 'op']
    for j, (w, l) in enumerate(SIZES):
        lines.append(f'let r{j} = vector({COUNT})')
        lines += [f'let r{j}[{i}] = -1 / i(v{j}_{i})' for i in range(COUNT)]
        lines += [f'let m{j} = mean(r{j})', f'let s{j} = sqrt(mean((r{j} - m{j}) ^ 2)) / m{j}',
                  f'let a{j} = s{j} * 100 * sqrt({w} * {l})',
                  f'echo "w{w}_l{l}: mean_ohm = $&m{j} sigma_rel = $&s{j} area_const_pct_um = $&a{j}"']
    lines += ['.endc', '.end']
    return '\n'.join(lines) + '\n'


def main(out):
    root = os.environ.get('PDK_ROOT')
    exe = shutil.which('ngspice')
    if not root or not exe:
        sys.exit('rppd_mismatch: needs PDK_ROOT and ngspice')
    with tempfile.TemporaryDirectory() as folder:
        init = os.path.join(root, 'ihp-sg13g2', 'libs.tech', 'ngspice', '.spiceinit')
        with open(init) as f, open(os.path.join(folder, '.spiceinit'), 'w') as g:
            g.write(f.read() + '\nset num_threads=1\n')
        with open(os.path.join(folder, 'mm.sp'), 'w') as f:
            f.write(deck())
        r = subprocess.run([exe, '-b', 'mm.sp'], cwd=folder, capture_output=True, text=True,
                           env={**os.environ, 'PDK': 'ihp-sg13g2', 'OMP_NUM_THREADS': '1'})
    found = [line for line in r.stdout.splitlines() if 'sigma_rel' in line]
    if r.returncode or len(found) != len(SIZES):
        sys.exit(f'rppd_mismatch: ngspice failed ({r.returncode})\n' + r.stdout[-2000:] + r.stderr[-2000:])
    with open(out, 'w') as f:
        f.write('# written by studies/rppd_mismatch.py: 100 rppd instances a size, res_typ_mismatch, 27 C, seed 1\n')
        f.write('\n'.join(found) + '\n')
    print('\n'.join(found))


if __name__ == '__main__':
    if len(sys.argv) != 2:
        sys.exit('usage: python3 studies/rppd_mismatch.py OUTFILE')
    main(sys.argv[1])
