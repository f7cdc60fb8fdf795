* RF SOURCE
* Each tone is -30 dBm available from 50 ohm differential: 10 mV peak EMF a leg.
vrfp1 rp1 0 sin(0 10m 205meg)
vrfp3 rp3 rp1 sin(0 10m 610meg)
vrfp5 rp5 rp3 sin(0 10m 1015meg)
vrfp7 rp7 rp5 sin(0 10m 1420meg)
vrfn1 rn1 0 sin(0 -10m 205meg)
vrfn3 rn3 rn1 sin(0 -10m 610meg)
vrfn5 rn5 rn3 sin(0 -10m 1015meg)
vrfn7 rn7 rn5 sin(0 -10m 1420meg)
rrfp rp7 rfp 25
rrfn rn7 rfn 25
