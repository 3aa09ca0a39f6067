* the amplifier's and injector's bias lines of a block bench end in diodes like
* their own, so that the bias block sees its real loads
xloadn ibnamp ibnamp 0 0 sg13_hv_nmos w=2u l=2u
xloadp ibpamp ibpamp avdd avdd sg13_hv_pmos w=1u l=1u
xloadinj ibpinj ibpinj avdd avdd sg13_hv_pmos w=1u l=1u
