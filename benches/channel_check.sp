* Bench channel insertion loss, 50 ohm a side at both ends

.include channel.spice

* A 2 V differential EMF into a matched load gives Sdd21 = v(outp) - v(outn)
vinp srcp 0 dc 0 ac 1
vinn srcn 0 dc 0 ac -1
rsp srcp inp 50
rsn srcn inn 50
xchannel inp inn outp outn channel
rlp outp 0 50
rln outn 0 50

.control
set num_threads=1

ac lin 1 2.5g 2.5g
let channel_loss_db = -db(v(outp) - v(outn))
echo "channel_loss_db = $&channel_loss_db"

ac lin 1 10meg 10meg
let channel_dc_loss_db = -db(v(outp) - v(outn))
echo "channel_dc_loss_db = $&channel_dc_loss_db"
.endc

.end
