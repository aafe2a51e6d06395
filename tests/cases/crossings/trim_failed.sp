* a deck whose trim fails and prints its sentinel
v1 a 0 dc 2
r1 a 0 1k
.control
op
echo "trim to 1000 Hz failed at step 10, peak_db is set to 99 dB"
echo "half_v = 1"
echo "peak_db = 99"
.endc
.end
