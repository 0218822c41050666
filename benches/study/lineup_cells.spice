* ==============================================================================
* lineup_cells.spice      buffer26 line-up candidates for the study
* ==============================================================================
* Study cells only, never placed in the IP. Devices in parallel use m, which
* shares one mismatch draw, so these cells serve small-signal runs alone.

* ------------------------------------------------------------------------------
* Driver and output stage, one side
* ------------------------------------------------------------------------------
* MI and ML are the ends of the interstage inductor, which stays outside.
.subckt lineup_two VDD VSS IN OUT LD MI ML VB26 CF CS2 CS1 CS0 CD2 CD1 CD0
+ nd=4 no=8 unit=5.5u cin=200f rbd=2.4k cmi=300f rbo=1.2k rm=10 wd=22u fixed=6 lsb=0.93
XCIN  IN   bd   cap_cmim w={sqrt(cin/1.5e-3)} l={sqrt(cin/1.5e-3)} m=1
XRBD  VB26 bd   VSS rppd w=1u l={rbd*1u/290} m=1 b=0
XQD   cd   bd   VSS VSS npn13G2 Nx=1 m={nd}
XMCD  MI   CF   cd  VSS sg13_lv_nmos w={wd} l=0.13u ng={max(1,floor(wd/5.5u))} m=1
XRM   VDD  ML   VSS rppd w=20u l={rm*20u/290} m=1 b=0
XCMI  MI   bo   cap_cmim w={sqrt(cmi/1.5e-3)} l={sqrt(cmi/1.5e-3)} m=1
XRBO  VB26 bo   VSS rppd w=1u l={rbo*1u/290} m=1 b=0
VPB   bo   bq   0
XQO   co   bq   VSS VSS npn13G2 Nx=1 m={no}
XMF   OUT  CF   co  VSS sg13_lv_nmos w={fixed*unit*no/12} l=0.13u ng=4 m=1
XMS0  OUT  CS0  co  VSS sg13_lv_nmos w={lsb*unit*no/12} l=0.13u ng=1 m=1
XMS1  OUT  CS1  co  VSS sg13_lv_nmos w={2*unit*no/12} l=0.13u ng=2 m=1
XMS2  OUT  CS2  co  VSS sg13_lv_nmos w={4*unit*no/12} l=0.13u ng=4 m=1
XMD0  VDD  CD0  co  VSS sg13_lv_nmos w={lsb*unit*no/12} l=0.13u ng=1 m=1
XMD1  VDD  CD1  co  VSS sg13_lv_nmos w={2*unit*no/12} l=0.13u ng=2 m=1
XMD2  VDD  CD2  co  VSS sg13_lv_nmos w={4*unit*no/12} l=0.13u ng=4 m=1
XRL   VDD  LD   VSS rppd w=300u l=0.4u m=1 b=0
XCW1  cd   VSS  cparasitic C=5f
XCW2  MI   VSS  cparasitic C=5f
XCW3  co   VSS  cparasitic C=8f
XCW4  OUT  VSS  cparasitic C=5f
.ends lineup_two

* ------------------------------------------------------------------------------
* One stage of n instances, one side
* ------------------------------------------------------------------------------
.subckt lineup_one VDD VSS IN OUT LD VB26 CF CS2 CS1 CS0 CD2 CD1 CD0
+ no=12 cin=600f rbo=800 fixed=6 lsb=0.93 unit=5.5u cpad=1f
XCIN  IN   bo   cap_cmim w={sqrt(cin/1.5e-3)} l={sqrt(cin/1.5e-3)} m=1
XRBO  VB26 bo   VSS rppd w=1u l={rbo*1u/290} m=1 b=0
XQO   co   bo   VSS VSS npn13G2 Nx=1 m={no}
XMF   OUT  CF   co  VSS sg13_lv_nmos w={fixed*unit} l=0.13u ng=12 m=1
XMS0  OUT  CS0  co  VSS sg13_lv_nmos w={lsb*unit} l=0.13u ng=2 m=1
XMS1  OUT  CS1  co  VSS sg13_lv_nmos w={2*unit} l=0.13u ng=4 m=1
XMS2  OUT  CS2  co  VSS sg13_lv_nmos w={4*unit} l=0.13u ng=8 m=1
XMD0  VDD  CD0  co  VSS sg13_lv_nmos w={lsb*unit} l=0.13u ng=2 m=1
XMD1  VDD  CD1  co  VSS sg13_lv_nmos w={2*unit} l=0.13u ng=4 m=1
XMD2  VDD  CD2  co  VSS sg13_lv_nmos w={4*unit} l=0.13u ng=8 m=1
XRL   VDD  LD   VSS rppd w=300u l=0.4u m=1 b=0
XCPAD IN   VSS  cap_cmim w={sqrt(cpad/1.5e-3)} l={sqrt(cpad/1.5e-3)} m=1
XCW1  IN   VSS  cparasitic C=5f
XCW2  bo   VSS  cparasitic C=2f
XCW3  co   VSS  cparasitic C=8f
XCW4  LD   VSS  cparasitic C=5f
XCW5  OUT  VSS  cparasitic C=5f
.ends lineup_one
