Two-pole differential loop with loading on both sides of the break

* a0 is the amplifier's differential gain and sign = -1 turns the feedback positive.
.param a0=2000 sign=1
.param r1=1meg c1=159.155p
.param rf=100k rg=100k cin=1.59155p

* amplifier: ideal gain, one RC pole, unity buffer
eap ap 0 inp1 inn1 {sign*a0/2}
ean an 0 inn1 inp1 {sign*a0/2}
r1p ap xp {r1}
c1p xp 0 {c1}
r1n an xn {r1}
c1n xn 0 {c1}
ebp outp1 0 xp 0 1
ebn outn1 0 xn 0 1
cinp inp1 0 {cin}
cinn inn1 0 {cin}

* feedback divider from each output to the summing node of the other input
rfp outp1 sump1 {rf}
rgp sump1 0 {rg}
rfn outn1 sumn1 {rf}
rgn sumn1 0 {rg}

* loop break, as in benches/ota_loop.spice
vzp1 inp1 sumn1 dc 0 ac 1 180
vzn1 inn1 sump1 dc 0 ac 1
izp1 0 sumn1 dc 0 ac 0
izn1 0 sump1 dc 0 ac 0

.control
set num_threads=1
set loops = ( 1 )
.include ../../benches/loop_tian.spice
echo "phase_margin_deg = $&loop_margin_deg_1"
echo "loop_gain_db = $&loop_gain_low_db_1"
.endc
.end
