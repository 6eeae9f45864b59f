stab_ref: TIA loop gains with the reference channel's input network (project row stability_reference)
* Reference channel: X node ~0.15 pF (Cref, the mixer's X wiring), no R_sc to speak of.
.param cx=0.15p rsc=1g
.include stab_net.spice
