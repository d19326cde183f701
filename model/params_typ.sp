* PLACEHOLDER: the model's default (ideal) parameters, not extracted ones; the block runs at typical replace this card.
* Parameters of the hlw_cell Verilog-A model (model/hlw_cell.va) as one .model card named hlw_model.
* Every value below is the model's own default: the ideal cell at 10 uA (binary weights, no
* offsets, no second- or third-order terms, a 10 MHz pole, 100 Ohm at the input pin).
.model hlw_model hlw_cell w7=0.5 w6=0.25 w5=0.125 w4=0.0625 w3=0.03125 w2=0.015625 w1=0.0078125
+ w0=0.00390625 gsum=1.0 i0o=0 i0b=0 vin0=0.14 rin=100 fp=10e6 inom=10e-6 a2=0 a3=0 vbw=0.02
+ rref=60e3 idd0=55e-6 kf=1e5
