.subckt core sp sn bp bn l0p l0n l6p l6n l8p l8n ib_buf ib_lf ib_hf lf_code0 lf_code1 lf_code2 lf_code3 hf_code0 hf_code1 hf_code2 hf_code3 vdd vss
xbuf bp bn l0p l0n ib_buf vdd vss buffer
xtaplf l8p l8n sp sn tail_lf vss tap
xtaphf l6p l6n sp sn tail_hf vss tap
xdaclf tail_lf lf_code0 lf_code1 lf_code2 lf_code3 ib_lf vss tail_dac
xdachf tail_hf hf_code0 hf_code1 hf_code2 hf_code3 ib_hf vss tail_dac
.ends core
