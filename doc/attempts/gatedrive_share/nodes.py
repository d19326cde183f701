"""1 MHz phasor (against the input pin) and H2 of each node a study run wrote: nodes.py FOLDER/nodes_200.dat "fs vg"."""
import sys, numpy as np
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from hlw import spectrum, wrdata
f, names = sys.argv[1], sys.argv[2].split()
r = wrdata.read(f); s = wrdata.read(f.replace('nodes_', 'sine_'))
ref = spectrum.harmonics(s['time'], s['vpin'], 1e6, 4)
def ph(x):
    t, y = r['time'], x
    n=1024; t0=t[-1]-4e-6; ts=t0+np.arange(n)*(4e-6/n); ys=np.interp(ts,t,y); sp=np.fft.rfft(ys)/n*2
    return sp
p0 = ph(s['vpin'])
print('vpin', 'amp1 %.2f mV' % (abs(p0[4])*1e3))
for k, nm in enumerate(names):
    sp = ph(r[f'n_{k}'])
    print(f"{nm:8s} dc {sp[0].real/2:.4f} V  |h1|/vpin {abs(sp[4])/abs(p0[4]):.4f} phase {np.degrees(np.angle(sp[4]/p0[4])):+.1f} deg  H2 {20*np.log10(abs(sp[8])/abs(sp[4])):.1f} dB  H2-phase-rel {np.degrees(np.angle(sp[8]/p0[8])) if abs(p0[8])>0 else 0:+.0f}")
