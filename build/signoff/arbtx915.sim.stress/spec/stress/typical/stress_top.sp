stress top
Xdut vdd vss bbip bbin bbqp bbqn loip loin loqp loqn ld1 ld2 lout rfout ls1 ls2 arbtx915
.end
