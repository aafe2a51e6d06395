* Ideal-transconductor second-order section, equal bias, f0 = 1 kHz
* gm = 2 pi f0 C with C = 5 pF, so w0 = gm / C and Q = 1.

.param gm1=3.14159265358979e-08 gm2=3.14159265358979e-08 cap1=5e-12 cap2=5e-12

vin vin 0 dc 0 ac 1

* OTA1 drives V1 with gm1 (VIN - VOUT)
g1 0 v1 vin vout {gm1}
c1 v1 0 {cap1}

* OTA2 drives VOUT with gm2 (V1 - VOUT)
g2 0 vout v1 vout {gm2}
c2 vout 0 {cap2}

.control
ac dec 2000 100 10k
meas ac peak_db max vdb(vout)
meas ac f_peak_hz max_at vdb(vout)
print peak_db
print f_peak_hz
quit
.endc

.end
