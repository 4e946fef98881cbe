* TSPC divide-by-two stage
.subckt tspc_stage clk out vdd vss s=1

* input latch, transparent while clk is low
XM1 a1 qb vdd vdd sg13_lv_pmos w={4.4u*s} l=0.13u ng=1 as={4.4u*s*0.34u} ad={4.4u*s*0.34u} ps={2*(4.4u*s+0.34u)} pd={2*(4.4u*s+0.34u)} $ A must rise in one clock-low phase through two PMOS
XM2 a clk a1 vdd sg13_lv_pmos w={3.6u*s} l=0.13u ng=1 as={3.6u*s*0.34u} ad={3.6u*s*0.34u} ps={2*(3.6u*s+0.34u)} pd={2*(3.6u*s+0.34u)} $ clock PMOS next to a, switches last
XM3 a qb vss vss sg13_lv_nmos w={1.9u*s} l=0.13u ng=1 as={1.9u*s*0.34u} ad={1.9u*s*0.34u} ps={2*(1.9u*s+0.34u)} pd={2*(1.9u*s+0.34u)} $ a falls within the clock-high phase

* precharge stage
XM4 b clk vdd vdd sg13_lv_pmos w={2.2u*s} l=0.13u ng=1 as={2.2u*s*0.34u} ad={2.2u*s*0.34u} ps={2*(2.2u*s+0.34u)} pd={2*(2.2u*s+0.34u)} $ b precharged within the clock-low phase
XM5 b a b1 vss sg13_lv_nmos w={1.1u*s} l=0.13u ng=1 as={1.1u*s*0.34u} ad={1.1u*s*0.34u} ps={2*(1.1u*s+0.34u)} pd={2*(1.1u*s+0.34u)} $ small to keep a lightly loaded
XM6 b1 clk vss vss sg13_lv_nmos w={3.6u*s} l=0.13u ng=1 as={3.6u*s*0.34u} ad={3.6u*s*0.34u} ps={2*(3.6u*s+0.34u)} pd={2*(3.6u*s+0.34u)} $ clock edge sets the evaluate speed of b

* output latch, holds while clk is low
XM7 qb b vdd vdd sg13_lv_pmos w={4.1u*s} l=0.13u ng=1 as={4.1u*s*0.34u} ad={4.1u*s*0.34u} ps={2*(4.1u*s+0.34u)} pd={2*(4.1u*s+0.34u)} $ qb rises before b is precharged again
XM8 qb clk q1 vss sg13_lv_nmos w={2.3u*s} l=0.13u ng=1 as={2.3u*s*0.34u} ad={2.3u*s*0.34u} ps={2*(2.3u*s+0.34u)} pd={2*(2.3u*s+0.34u)} $ qb discharge through two NMOS
XM9 q1 b vss vss sg13_lv_nmos w={1.7u*s} l=0.13u ng=1 as={1.7u*s*0.34u} ad={1.7u*s*0.34u} ps={2*(1.7u*s+0.34u)} pd={2*(1.7u*s+0.34u)} $ sized with XM8 against the qb glitch

* output inverter
XM10 out qb vdd vdd sg13_lv_pmos w={2.1u*s} l=0.13u ng=1 as={2.1u*s*0.34u} ad={2.1u*s*0.34u} ps={2*(2.1u*s+0.34u)} pd={2*(2.1u*s+0.34u)} $ drives the next stage clock, about 15 fF at s=0.7
XM11 out qb vss vss sg13_lv_nmos w={1.6u*s} l=0.13u ng=1 as={1.6u*s*0.34u} ad={1.6u*s*0.34u} ps={2*(1.6u*s+0.34u)} pd={2*(1.6u*s+0.34u)} $ sized with XM10 for a mid-rail threshold

* wiring
XW1 qb vss cparasitic c=1f
XW2 out vss cparasitic c=1f
.ends
