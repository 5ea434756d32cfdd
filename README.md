# tsia: thermal-sensor readout channel in IHP SG13G2

Results and documentation are being assembled; see `docs/review.md`.

Test command: `make test`. The tool `signoff` is required; only its last line
`SIGNOFF PASS` is signed off.
