# Channel model failures

## Peak detector fit ran out of evaluations at ss_cold

After the reset resistor went into the charge amplifier, the extraction at ss_cold stopped in the CI run of commit 52abf8a with "the peak detector fit did not converge", so the model, rate and linearity benches gave no figure there. The fit had reached scipy's limit of 600 evaluations with the lag on its 10 ns lower bound and the softplus width near its 0.05 mV bound, where the two trade against each other, and its cost was still falling by less than 0.2% (a development run of the same extraction from that run's folder). Allowed 3,000 evaluations it converged after 826, taking 45 s, within 0.1% of the same cost. The fit now stops at a relative tolerance of 1e-6 in cost and parameters, which it met after 89 evaluations in 3.7 s with the same parameters to three digits. The model, rate and linearity benches then met their rows at every corner (error ratio 0.19 to 0.55, baseline shift 4.3 to 5.8 mV, nonlinearity 0.05 to 0.12%, `signoff sim signoff/nespeak.toml model rate linearity --corner tt,ss_cold,ff_hot` on the commit that set the tolerance).
