import sys

rows = []
with open(sys.argv[1] if len(sys.argv) > 1 else "cosim_smoke.txt") as fh:
    names = fh.readline().split()
    for line in fh:
        rows.append([float(x) for x in line.split()])
col = {n: i for i, n in enumerate(names)}


def bits(row, prefix, n):
    return sum((row[col[f"v(v{prefix}{i})"]] > 0.35) << i for i in range(n))


def at(t):
    for row in rows:
        if row[0] >= t:
            return row
    raise SystemExit("trace ends before %g" % t)


fails = []
# sample 1 ns after every clock rising edge (edges at 2 ns + 4k ns)
codes = []
for k in range(3, 99):
    t = 2e-9 + 4e-9 * k + 1e-9
    row = at(t)
    codes.append((t, bits(row, "st", 4), bits(row, "r", 2), bits(row, "c", 5), bits(row, "f", 7),
                  row[col["v(vdco_en)"]] > 0.35))
for t, st, r, c, f, en in codes[::8]:
    print(f"t = {t*1e9:6.1f} ns  state = {st}  r = {r}  c = {c}  f = {f}  dco_en = {int(en)}")
first = [x for x in codes if x[1] == 9]
if not first:
    fails.append("never in TRACK (state 9)")
else:
    # the code follows the state by one cycle (the loop filter takes the preset on the next edge)
    t0, st, r, c, f, en = first[1]
    if (r, c, en) != (2, 16, True) or abs(f - 64) > 1:
        fails.append(f"preset start wrong: r={r} c={c} f={f} dco_en={en}")
f_150 = [x[4] for x in codes if abs(x[0] - 151e-9) < 2e-9][0]
f_199 = [x[4] for x in codes if abs(x[0] - 199e-9) < 2e-9][0]
f_395 = codes[-1][4]
print(f"f at 151 ns = {f_150}, at 199 ns = {f_199}, at 395 ns = {f_395}")
# UP = 1 from reset to 200 ns: about 45 cycles at 1/8 LSB (ki_sel 2) = -5..-6 LSB; ki_sel 1 would
# leave about 62 and ki_sel 3 about 53
if not (55 <= f_199 <= 60):
    fails.append(f"F after 200 ns of UP = 1 is {f_199}, expected 55..60")
if not (f_395 - f_199 >= 5):
    fails.append(f"F did not rise after UP fell: {f_199} -> {f_395}")
# latency: time from a clock edge (50 % crossing) to the first code bit change after it
clk = col["v(aclk)"]
lat = None
for i in range(1, len(rows)):
    if rows[i - 1][clk] < 0.35 <= rows[i][clk] and rows[i][0] > 60e-9:
        tc = rows[i][0]
        prev = bits(rows[i - 1], "f", 7)
        for j in range(i, min(i + 400, len(rows))):
            if bits(rows[j], "f", 7) != prev:
                lat = rows[j][0] - tc
                break
        if lat is not None:
            break
print(f"clk-to-code latency = {lat*1e12:.1f} ps" if lat is not None else "no code change seen")
for msg in fails:
    print("FAIL:", msg)
print(f"cosim_smoke failures = {len(fails)}")
sys.exit(1 if fails else 0)
