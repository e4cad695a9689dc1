--top-module pumdq_tb
--timescale 1ps/1fs
--assert
-Wno-fatal
-Wno-WIDTHEXPAND
-Wno-WIDTHTRUNC
-y rtl
+incdir+model
model/pumdq_model_pkg.sv
model/pumdq_zq.sv
model/pumdq_lane.sv
model/pumdq_tb.sv
