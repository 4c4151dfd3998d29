# Model branch progress

Works so far:
- model/fromb_model.sv with model/fromb_model_tb.cpp, built by fromb/model.py in Verilator.
  With ideal parameters the model's f3db equals the design script's at every code (within 0.1 Hz).
- benches/ota_fit.sp: OTA gain, loaded GBW, feedback factor at 1 MHz, gain against output level a side.
- fromb/direct.py: header and cells for runs outside signoff (scripts/cv.py uses it).

Not yet: the model bench script, signoff rows, make sweep, the fault, tests, doc/model.rst.
