"""Study runner of the gate drive's share over the corners: the whole-cell sine deck at one corner,
with the gate drive replaced, codes 200 (and others) only; THD and H2 to H5 as the sine post reads
them (hlw.spectrum, last 4 periods).

    signoff sim signoff/hacladderweight.toml sine --corner typ --samples 0 --out build/signoff/s0
    cd build/study && python3 ../../doc/attempts/gatedrive_share/gd.py FOLDER CORNER GATEDRIVE.sp [CODES]

The first command (at commit b5efa2a) leaves the typical run folder whose deck and cells.spice
the study copies into FOLDER: the corner's model sections, temperature and supply are written in
its head, the gate drive subcircuit is replaced by GATEDRIVE.sp (the variant scripts mk*.py write
them), and the control loop runs CODES (default 200). GD_NODES="node ..." also writes those nodes
(nodes.py reads their 1 MHz phasors). A study, not a bench: nothing here gates CI.
"""
import os, re, subprocess, sys, shutil
from pathlib import Path
import numpy as np
ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from hlw import spectrum, wrdata
BASE = ROOT / 'build/signoff/s0/spec/sine/typ'
CORNERS = {  # name: process, vdd, temp, res, cap
 'typ': ('tt', 1.2, 27, 'typ'),
 'slow_cold': ('ss', 1.08, -40, 'wcs'), 'fast_hot': ('ff', 1.32, 85, 'bcs'),
 'ss_hot_lov': ('ss', 1.08, 85, 'wcs'), 'ss_hot_hiv': ('ss', 1.32, 85, 'wcs'),
 'ff_cold_lov': ('ff', 1.08, -40, 'bcs'), 'ff_cold_hiv': ('ff', 1.32, -40, 'bcs'),
 'tt_hot_lov': ('tt', 1.08, 85, 'typ'), 'tt_hot_hiv': ('tt', 1.32, 85, 'typ'),
 'tt_cold_lov': ('tt', 1.08, -40, 'typ'), 'tt_cold_hiv': ('tt', 1.32, -40, 'typ'),
 'ss_cold_hiv': ('ss', 1.32, -40, 'wcs'), 'ff_hot_lov': ('ff', 1.08, 85, 'bcs'),
 'ff_hot_rw_cb': ('ff', 1.32, 85, 'wcs', 'bcs', 'bcs'), 'ff_hot_rb_cw': ('ff', 1.32, 85, 'bcs', 'bcs', 'wcs'),
 'ss_cold_rbcs': ('ss', 1.08, -40, 'bcs', 'wcs'), 'ff_hot_rwcs': ('ff', 1.32, 85, 'wcs', 'bcs'),
}
def header(c):
    p, v, t, r = CORNERS[c][:4]
    hbt = CORNERS[c][4] if len(CORNERS[c]) > 4 else r
    cp = CORNERS[c][5] if len(CORNERS[c]) > 5 else r
    L = '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/'
    return '\n'.join([f'* study at {c}', f'.lib {L}cornerMOSlv.lib mos_{p}', f'.lib {L}cornerMOShv.lib mos_{p}',
        f'.lib {L}cornerRES.lib res_{r}', f'.lib {L}cornerCAP.lib cap_{cp}', f'.lib {L}cornerHBT.lib hbt_{hbt}',
        f'.lib {L}cornerDIO.lib dio_{p}', f'.include {L}sg13g2_bondpad.lib', '.option seed=1 method=gear',
        f'.temp {t}', f'.param vdd={v}']), v

def setup(folder, corner, gd_text, codes, extra_cells=None, tstep='1n', tstop='6u'):
    folder = Path(folder); folder.mkdir(parents=True, exist_ok=True)
    cells = (BASE / 'cells.spice').read_text()
    def repl(cells, name, text):
        m = re.search(rf'^\.subckt {name} .*?^\.ends[^\n]*\n', cells, re.S | re.M)
        assert m, name
        return cells[:m.start()] + text.strip() + '\n' + cells[m.end():]
    vinport = bool(gd_text) and gd_text.split('\n')[0].split()[4] == 'vin'
    if gd_text:
        cells = repl(cells, 'hlw_gatedrive', gd_text)
    if vinport:
        cells = cells.replace('.subckt hlw_regulator n0 vg vgs vx itra', '.subckt hlw_regulator n0 vg vgs vx vin itra')
    for name, text in (extra_cells or {}).items():
        cells = repl(cells, name, text)
    (folder / 'cells.spice').write_text(cells)
    run = (BASE / 'run.sp').read_text()
    hdr, v = header(corner)
    lines = run.split('\n')
    i = lines.index('.include cells.spice')
    run = hdr + '\n' + '\n'.join(lines[i:])
    run = run.replace('.param vdd=1.2\n', f'.param vdd={v}\n')
    if vinport:
        run = run.replace('xreg iin vgr vgl vx ita', 'xreg iin vgr vgl vx vin ita').replace('xgd iin vgr igd', 'xgd iin vgr vin igd')
    run = run.replace('foreach c 32 128 200 255', 'foreach c ' + ' '.join(map(str, codes)))
    run = run.replace('tran 1n 6u 0 1n', f'tran {tstep} {tstop} 0 {tstep}')
    extra = os.environ.get('GD_NODES', '').split()
    if extra:
        lets = ''.join(f'let n_{k} = v({n})\n' for k, n in enumerate(extra))
        names = ' '.join(f'n_{k}' for k in range(len(extra)))
        run = run.replace('wrdata sine_{$c}.dat iout vpin vxo vxb', lets + f'wrdata nodes_{{$c}}.dat {names}\nwrdata sine_{{$c}}.dat iout vpin vxo vxb')
    (folder / 'run.sp').write_text(run)
    shutil.copy(ROOT / 'build/signoff/s0/spice/.spiceinit', folder / '.spiceinit')

def measure(folder, codes):
    res = {}
    for c in codes:
        f = Path(folder) / f'sine_{c}.dat'
        if not f.exists():
            res[c] = None; continue
        r = wrdata.read(f)
        h = spectrum.harmonics(r['time'], r['iout'], 1e6, 4)
        a = h['amps']
        res[c] = dict(amp=256 * a[0] / 5e-6 - c, thd=spectrum.thd_dbc(a),
                      h=[20*np.log10(x/a[0]) for x in a[1:5]])
    return res

if __name__ == '__main__':
    folder, corner, gdfile = sys.argv[1], sys.argv[2], sys.argv[3]
    codes = [int(x) for x in sys.argv[4].split(',')] if len(sys.argv) > 4 else [200]
    gd = Path(gdfile).read_text() if gdfile != '-' else None
    setup(folder, corner, gd, codes)
    subprocess.run('ngspice -b run.sp > run.log 2>&1', shell=True, cwd=folder)
    for c, r in measure(folder, codes).items():
        if r is None: print(folder, corner, c, 'FAILED'); continue
        print(f"{folder} {corner} code {c}: amp {r['amp']:+.2f} LSB thd {r['thd']:.2f} dBc  H2..H5 " + ' '.join(f'{x:.1f}' for x in r['h']))
