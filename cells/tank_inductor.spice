.subckt tank_inductor tp tn ct

* lumped model, halves uncoupled, q 10 at 6 ghz
lp ct mp 0.5n
rp mp tp 1.885
ln ct mn 0.5n
rn mn tn 1.885

.ends tank_inductor
