"""The gate drive of commit b5efa2a (a follower of n0, fixed MIM share) with Ca of the given pF:
python3 mkgd.py 5.2 5.6 ... writes gd_ca<C>.sp."""
import sys, math, re, subprocess
from pathlib import Path
base = subprocess.run(['git', 'show', 'b5efa2a:ip/hlw_gatedrive.sp'], capture_output=True, text=True, check=True).stdout
def ca(cpf):
    w = 64.9 * math.sqrt(cpf / 6.33)
    return re.sub(r'XCA vg fs cap_cmim w=64.9u l=64.9u', f'XCA vg fs cap_cmim w={w:.2f}u l={w:.2f}u', base)
if __name__ == '__main__':
    for c in sys.argv[1:]:
        Path(f'gd_ca{c}.sp').write_text(ca(float(c)))
