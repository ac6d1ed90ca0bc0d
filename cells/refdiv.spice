* ----------------------------------------------------------------------------
* refdiv.spice  reference string for vcm and the two calibration taps
* ----------------------------------------------------------------------------
* 146 equal units of about 350 Ohm (w = 8, l = 7.4): 37 from vrefp to tapp,
* 36 from tapp to vcm, 36 from vcm to tapn and 37 from tapn to vrefn. With
* vrefp = 1.20 V and vrefn = 0.30 V this puts vcm at 0.750 V and the taps at
* vcm +- 0.2219 V: tapp - tapn = 0.4438 V is the differential threshold, half
* a low-end LSB (1.39%) below the ideal one-period ramp of 0.45 V. Every
* segment is made of the same unit, so the ratios hold through the heads' and
* the bodies' different temperature and corner behaviour, and the layout can
* interleave the four segments. 51 kOhm in all, 17.6 uA from the bench.
* The comparator's PMOS pair re-steers twice a trial and pulls charge from
* tapn through its gates. At 2 um units (204 kOhm, 38 kOhm at a tap) the taps
* had not recovered by the decision: tapp - tapn read 2.3 mV high at ss_cold
* and the search lost its last bit. At 9.7 kOhm a tap settles in 50 ns.

.subckt refdiv vrefp vrefn vcm tapp tapn vss

* -- vrefp to tapp, 37 units --------------------------------------------------
xr001 vrefp  a1     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr002 a1     a2     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr003 a2     a3     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr004 a3     a4     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr005 a4     a5     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr006 a5     a6     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr007 a6     a7     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr008 a7     a8     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr009 a8     a9     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr010 a9     a10    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr011 a10    a11    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr012 a11    a12    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr013 a12    a13    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr014 a13    a14    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr015 a14    a15    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr016 a15    a16    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr017 a16    a17    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr018 a17    a18    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr019 a18    a19    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr020 a19    a20    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr021 a20    a21    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr022 a21    a22    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr023 a22    a23    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr024 a23    a24    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr025 a24    a25    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr026 a25    a26    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr027 a26    a27    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr028 a27    a28    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr029 a28    a29    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr030 a29    a30    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr031 a30    a31    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr032 a31    a32    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr033 a32    a33    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr034 a33    a34    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr035 a34    a35    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr036 a35    a36    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr037 a36    tapp   vss sky130_fd_pr__res_high_po w=8 l=7.4

* -- tapp to vcm, 36 units ----------------------------------------------------
xr038 tapp   b1     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr039 b1     b2     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr040 b2     b3     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr041 b3     b4     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr042 b4     b5     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr043 b5     b6     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr044 b6     b7     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr045 b7     b8     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr046 b8     b9     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr047 b9     b10    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr048 b10    b11    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr049 b11    b12    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr050 b12    b13    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr051 b13    b14    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr052 b14    b15    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr053 b15    b16    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr054 b16    b17    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr055 b17    b18    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr056 b18    b19    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr057 b19    b20    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr058 b20    b21    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr059 b21    b22    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr060 b22    b23    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr061 b23    b24    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr062 b24    b25    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr063 b25    b26    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr064 b26    b27    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr065 b27    b28    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr066 b28    b29    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr067 b29    b30    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr068 b30    b31    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr069 b31    b32    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr070 b32    b33    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr071 b33    b34    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr072 b34    b35    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr073 b35    vcm    vss sky130_fd_pr__res_high_po w=8 l=7.4

* -- vcm to tapn, 36 units ----------------------------------------------------
xr074 vcm    c1     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr075 c1     c2     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr076 c2     c3     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr077 c3     c4     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr078 c4     c5     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr079 c5     c6     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr080 c6     c7     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr081 c7     c8     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr082 c8     c9     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr083 c9     c10    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr084 c10    c11    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr085 c11    c12    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr086 c12    c13    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr087 c13    c14    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr088 c14    c15    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr089 c15    c16    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr090 c16    c17    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr091 c17    c18    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr092 c18    c19    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr093 c19    c20    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr094 c20    c21    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr095 c21    c22    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr096 c22    c23    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr097 c23    c24    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr098 c24    c25    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr099 c25    c26    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr100 c26    c27    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr101 c27    c28    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr102 c28    c29    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr103 c29    c30    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr104 c30    c31    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr105 c31    c32    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr106 c32    c33    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr107 c33    c34    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr108 c34    c35    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr109 c35    tapn   vss sky130_fd_pr__res_high_po w=8 l=7.4

* -- tapn to vrefn, 37 units --------------------------------------------------
xr110 tapn   d1     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr111 d1     d2     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr112 d2     d3     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr113 d3     d4     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr114 d4     d5     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr115 d5     d6     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr116 d6     d7     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr117 d7     d8     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr118 d8     d9     vss sky130_fd_pr__res_high_po w=8 l=7.4
xr119 d9     d10    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr120 d10    d11    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr121 d11    d12    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr122 d12    d13    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr123 d13    d14    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr124 d14    d15    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr125 d15    d16    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr126 d16    d17    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr127 d17    d18    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr128 d18    d19    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr129 d19    d20    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr130 d20    d21    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr131 d21    d22    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr132 d22    d23    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr133 d23    d24    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr134 d24    d25    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr135 d25    d26    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr136 d26    d27    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr137 d27    d28    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr138 d28    d29    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr139 d29    d30    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr140 d30    d31    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr141 d31    d32    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr142 d32    d33    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr143 d33    d34    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr144 d34    d35    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr145 d35    d36    vss sky130_fd_pr__res_high_po w=8 l=7.4
xr146 d36    vrefn  vss sky130_fd_pr__res_high_po w=8 l=7.4

* -- decoupling ---------------------------------------------------------------
* 5 pF each: a 3 MHz corner with the string's 9.7 kOhm at a tap and 13 kOhm
* at vcm, so the comparator's kickback charge divides onto 5 pF. Four units
* of 24.85 um a node, as drawn (the kit's generator stops at 30 um): with the
* model's 0.15 um of edge, 4 x 25^2 um^2 is the 50^2 um^2 of one 49.85 um plate.
xdcm1 vcm  vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdcm2 vcm  vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdcm3 vcm  vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdcm4 vcm  vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdtp1 tapp vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdtp2 tapp vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdtp3 tapp vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdtp4 tapp vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdtn1 tapn vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdtn2 tapn vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdtn3 tapn vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xdtn4 tapn vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

.ends refdiv
