# No model for 25 um long PMOS

Units of 2.5/25 um failed in every run with "could not find a valid modelname" for pfet_01v8_lvt (`signoff sim signoff/dac.toml dac_steps --corner slow --schematic` on the working state before commit ed9e794). The combined model library that signoff loads bins this device only up to L = 20.2 um, although the kit's per-device files go to 100 um. The units keep L = 20 um, and the extra area comes from their width (3.5 um, W/L 0.175 against 0.1), which puts them a little deeper in weak inversion and lowers their source-gate drop.
