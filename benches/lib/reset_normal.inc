* ---------------------------------------------------------------------------
* reset_normal.inc  register held in reset, normal mode
* ---------------------------------------------------------------------------
* RSTN stays low whenever the tester is not in use, so the register sits in
* normal mode with SCK idle.
Vsck sck 0 0
Vsdi sdi 0 0
Vsld sld 0 0
Vrst rst_s 0 0
Rrst rst_s rst 50
Xreg vddd 0 sck sdi sld rst sdo inj_l det_l bias_l tcr_held
