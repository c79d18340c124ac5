* gain core as a plain sink on sa: I_A in the input diodes, and I_A/8 more in the quad replicas from code 32

Iload sa 0 {ia*(1+rep/8)}
