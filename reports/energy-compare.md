# Energy balance against output-rail mismatch: WDDL and ADLBL

Made by `make all` from build/wddl-energy.json (WDDL, extracted netlist abrail_wddl_buf_1.pex.spice) and build/adlbl_energy/adlbl-energy.json (ADLBL, netlist abrail_adlbl_buf_1.pex.spice: the hand-written schematic, its slice is not drawn yet, so this ADLBL column has no wiring parasitics). One output rail carries 2 fF, the other the heavy load; energies in fJ per cycle; NED = (Emax-Emin)/Emax, NSD = sigma/mean over all cycles. The spread is compared, never used as a pass mark. Details: wddl-energy.md, adlbl-energy.md.

## typ

| heavy rail | heavy fF | WDDL NED DUT | ADLBL NED DUT | WDDL NSD DUT | ADLBL NSD DUT | WDDL NED DUT+nb | ADLBL NED DUT+nb | WDDL dE DUT+nb fJ | ADLBL dE DUT+nb fJ |
|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 0.0004 | 0.0008 | 0.0001 | 0.0002 | 0.0002 | 0.0012 | -0.00 | -0.001 |
| ZF | 4 | 0.1351 | 0.0018 | 0.0712 | 0.0006 | 0.0517 | 0.0013 | -2.97 | -0.108 |
| ZF | 8 | 0.3164 | 0.0033 | 0.1821 | 0.0012 | 0.1394 | 0.0018 | -8.84 | -0.321 |
| ZF | 14 | 0.4777 | 0.0038 | 0.2996 | 0.0015 | 0.2431 | 0.0035 | -17.54 | -0.842 |
| ZF | 20 | 0.5767 | 0.0032 | 0.3826 | 0.0012 | 0.3243 | 0.0039 | -26.21 | -0.715 |
| ZF | 26 | 0.6439 | 0.0033 | 0.4447 | 0.0014 | 0.3896 | 0.0013 | -34.88 | -0.196 |
| ZT | 4 | 0.1353 | 0.0017 | 0.0725 | 0.0005 | 0.0516 | 0.0013 | +2.97 | +0.167 |
| ZT | 8 | 0.3166 | 0.0033 | 0.1909 | 0.0013 | 0.1392 | 0.0019 | +8.84 | +0.396 |
| ZT | 14 | 0.4779 | 0.0035 | 0.3241 | 0.0014 | 0.2430 | 0.0049 | +17.54 | +0.776 |
| ZT | 20 | 0.5769 | 0.0036 | 0.4235 | 0.0013 | 0.3242 | 0.0037 | +26.21 | +0.827 |
| ZT | 26 | 0.6440 | 0.0034 | 0.5008 | 0.0013 | 0.3896 | 0.0017 | +34.87 | +0.180 |

## slow

| heavy rail | heavy fF | WDDL NED DUT | ADLBL NED DUT | WDDL NSD DUT | ADLBL NSD DUT | WDDL NED DUT+nb | ADLBL NED DUT+nb | WDDL dE DUT+nb fJ | ADLBL dE DUT+nb fJ |
|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 0.0000 | 0.0005 | 0.0000 | 0.0002 | 0.0000 | 0.0020 | +0.00 | -0.048 |
| ZF | 4 | 0.1372 | 0.0013 | 0.0724 | 0.0004 | 0.0522 | 0.0014 | -2.41 | -0.076 |
| ZF | 8 | 0.3201 | 0.0023 | 0.1847 | 0.0009 | 0.1405 | 0.0020 | -7.15 | -0.168 |
| ZF | 14 | 0.4821 | 0.0029 | 0.3031 | 0.0012 | 0.2450 | 0.0015 | -14.18 | -0.153 |
| ZF | 20 | 0.5811 | 0.0031 | 0.3865 | 0.0013 | 0.3265 | 0.0013 | -21.19 | -0.001 |
| ZF | 26 | 0.6480 | 0.0030 | 0.4487 | 0.0013 | 0.3921 | 0.0013 | -28.20 | +0.105 |
| ZT | 4 | 0.1372 | 0.0013 | 0.0737 | 0.0004 | 0.0522 | 0.0018 | +2.41 | -0.012 |
| ZT | 8 | 0.3201 | 0.0021 | 0.1937 | 0.0008 | 0.1405 | 0.0015 | +7.15 | +0.031 |
| ZT | 14 | 0.4821 | 0.0030 | 0.3282 | 0.0012 | 0.2450 | 0.0015 | +14.18 | +0.101 |
| ZT | 20 | 0.5811 | 0.0032 | 0.4282 | 0.0013 | 0.3265 | 0.0011 | +21.19 | +0.006 |
| ZT | 26 | 0.6480 | 0.0031 | 0.5059 | 0.0012 | 0.3921 | 0.0013 | +28.20 | -0.168 |

![NED against mismatch](energy-compare.png)
