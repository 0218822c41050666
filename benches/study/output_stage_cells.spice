* ==============================================================================
* output_stage_cells.spice      two-stage buffer26 candidate for the study
* ==============================================================================
* Study cell only, never placed in the IP. Parallel devices use m, which shares
* one mismatch draw, so the cell serves the level and headroom runs alone.

* ------------------------------------------------------------------------------
* Driver and output stage, one side
* ------------------------------------------------------------------------------
* MI and ML are the ends of the interstage inductor and LD the top of the LO
* inductor, which stay outside. IBO feeds the output base a fixed current, and
* ISINK with RSW opened stands in for an emitter current sink. XQO1 carries
* the area of one output instance.
.subckt b26two VDD VSS IN OUT LD MI ML VB26 VBO CF
+ nd=10 wd=60u cin=600f rbd=800 rm=5 cpm=50f cpad=1f share=1
+ cmi=300f rbo=2k ibo=0 no=2 wo=20u area=1 re=0.01 ce=2p rsw=1m isink=0 rl=0.58
XCIN  IN   bd   cap_cmim w={sqrt(cin/1.5e-3)} l={sqrt(cin/1.5e-3)} m=1
XCPAD IN   VSS  cap_cmim w={sqrt(cpad/1.5e-3)} l={sqrt(cpad/1.5e-3)} m=1
XRBD  VB26 bd   VSS rppd w=1u l={rbd*1u/290} m=1 b=0
XQD   cd   bd   VSS VSS npn13G2 Nx=1 m={nd}
XMCD  MI   CF   cd  VSS sg13_lv_nmos w={wd*share} l=0.13u ng={max(1,floor(wd*share/5.5u))} m=1
XMDD  VDD  CF   cd  VSS sg13_lv_nmos w={max(wd*(1-share),0.15u)} l=0.13u ng={max(1,floor(wd*(1-share)/5.5u))} m=1
XRM   VDD  ML   VSS rppd w=20u l={rm*20u/290} m=1 b=0
XCPM  MI   VSS  cap_cmim w={sqrt(cpm/1.5e-3)} l={sqrt(cpm/1.5e-3)} m=1
XCMI  MI   bo   cap_cmim w={sqrt(cmi/1.5e-3)} l={sqrt(cmi/1.5e-3)} m=1
XRBO  VBO  bo   VSS rppd w=1u l={rbo*1u/290} m=1 b=0
IBO   VDD  bo   {ibo}
VPB   bo   bq   0
XQO   co   bq   eo  VSS npn13G2 Nx=1 m={no-1}
XQO1  co   bq   eo  VSS npn13G2 Nx={area} m=1
XRE   eo   ex   VSS rppd w=4u l={re*4u/290} m=1 b=0
RSW   ex   VSS  {rsw}
ISINK eo   VSS  {isink}
XCE   eo   VSS  cap_cmim w={sqrt(ce/1.5e-3)} l={sqrt(ce/1.5e-3)} m=1
IACB  VSS  bq   dc 0 ac 0
VPC   cq   co   0
XMO   OUT  CF   cq  VSS sg13_lv_nmos w={wo} l=0.13u ng={max(1,floor(wo/5.5u))} m=1
XRL   VDD  LD   VSS rppd w={0.4u*260/rl} l=0.4u m=1 b=0
XCW1  cd   VSS  cparasitic C=6f
XCW2  MI   VSS  cparasitic C=5f
XCW3  bo   VSS  cparasitic C=2f
XCW4  cq   VSS  cparasitic C=3f
XCW5  OUT  VSS  cparasitic C=5f
XCW6  LD   VSS  cparasitic C=5f
.ends b26two
