# A typed-in operating point for tests/test_size.py, in round numbers with known
# answers. gm1 is 400 uS, the top sources' gm three times that, and the mirror's
# gm + gmb + gds 2 mS over 500 Ohm a side, so gm R is 1. Figures not given are
# zero, and every capacitance is 1 fF.

out = 0.6
inp = 0.6
bench_nv = 20.0

# res_high_po sizes, "W x L" in um
[ohms]
"5.73 x 34" = 2000.0
"1.41 x 10" = 2000.0

[op.XM1]
id = 30e-6
gm = 400e-6

[op.XM2]
id = 30e-6
gm = 400e-6

[op.XMTO]
id = 72e-6
gm = 1.2e-3

[op.XMTM]
id = 72e-6
gm = 1.2e-3

[op.XMBO]
id = 100e-6
gm = 1.6e-3
gmbs = 0.4e-3

[op.XMBM]
id = 100e-6
gm = 1.6e-3
gmbs = 0.4e-3

[op.XMNCO]
gm = 1e-3

[op.XMPO]
gm = 2e-3

[op.XMNO]
gm = 2e-3

# drain current noise on their own, A/rtHz: total and flicker
[lone]
XM1 = [4e-12, 0.0]
XM2 = [4e-12, 0.0]
XMTO = [2.4e-12, 1.44e-12]
XMTM = [2.4e-12, 1.44e-12]
XMBO = [8e-12, 0.0]
XMBM = [8e-12, 0.0]

# the noise bench's listing, nV/rtHz at the input
[bench]
"xdut.xfold.xmbo" = 11.0
"xdut.xfold.xmbm" = 11.0
"xdut.xfold.xm1" = 10.0
"xdut.xfold.xm2" = 10.0
"xdut.xfold.xmto" = 6.0
"xdut.xfold.xmtm" = 6.0
"xdut.xfold.xrbo1" = 1.0
"xdut.xfold.xrbo2" = 1.0
"xdut.xfold.xrbo3" = 1.0
"xdut.xfold.xrbo4" = 1.0
"xdut.xfold.xrbm1" = 1.0
"xdut.xfold.xrbm2" = 1.0
"xdut.xfold.xrbm3" = 1.0
"xdut.xfold.xrbm4" = 1.0
rsrc = 4.0
