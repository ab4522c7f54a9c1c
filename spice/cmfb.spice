* cmfb: written by kabquadsizer build from src/cells/cmfb.rs, do not edit
.subckt cmfb outp outn vcmfb vcm vbcm p1 p1b p2 p2b vdda vssa
XCSP0 vcmfb outp mimunit
XCSP1 vcmfb outp mimunit
XCSP2 vcmfb outp mimunit
XCSP3 vcmfb outp mimunit
XCRP0 rpc rpo mimunit
XS1P rpo vcm p1 p1b vdda vssa tgate
XS2P rpc vbcm p1 p1b vdda vssa tgate
XS3P rpo outp p2 p2b vdda vssa tgate
XS4P rpc vcmfb p2 p2b vdda vssa tgate
XCSN0 vcmfb outn mimunit
XCSN1 vcmfb outn mimunit
XCSN2 vcmfb outn mimunit
XCSN3 vcmfb outn mimunit
XCRN0 rnc rno mimunit
XS1N rno vcm p1 p1b vdda vssa tgate
XS2N rnc vbcm p1 p1b vdda vssa tgate
XS3N rno outn p2 p2b vdda vssa tgate
XS4N rnc vcmfb p2 p2b vdda vssa tgate
.ends cmfb
