jwl replica bias loop stability
vdd vdd 0 {vdd}

* reference current, with the ac stimulus on it
iref iref 0 dc 50u ac 1u

* default trim 100
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}

xrb iref b0 b1 b2 vbn vdd 0 jwl_rbias

* gate load of the 40 tails in the design, 35 fF each
xcl vbn 0 cap_cmim w=31u l=31u

* The loop has no series point at a pin, so the loop gain is found from the closed-loop
* transfer H from the selected reference tap to the replica drain. The ota compares exactly
* these two nodes, so T = H/(1 - H). An inductor break on a copy of the cell agreed within 2 deg at the four corners.
.control
ac dec 40 1e3 1e10
let h=v(xrb.rd)/v(xrb.ref)
let t=h/(1-h)
let tdb=db(t)
let margin=180+180/pi*cph(t)
meas ac ugb_hz when tdb=0
meas ac pm_deg find margin when tdb=0
.endc
.end
