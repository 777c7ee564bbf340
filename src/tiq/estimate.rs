//! Square-law threshold estimate

use crate::error::{Error, Result};
use crate::units::Nm;

/// The committed fit of the kit's devices at the comparator length, at tt, relative to the
/// repository root.
pub const FIT_PATH: &str = "data/hv_fit.toml";

/// Square-law fit of the thick-oxide devices at one gate length.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SquareLaw {
    pub vtn: f64,
    /// Magnitude of the pmos threshold.
    pub vtp: f64,
    /// Transconductance per square, A/V^2 (beta = k * W / L).
    pub kn: f64,
    pub kp: f64,
    pub vdd: f64,
}

impl SquareLaw {
    /// Reads the committed fit from the working folder, which must be the repository root.
    pub fn kit(vdd: f64) -> Result<SquareLaw> {
        let text = std::fs::read_to_string(FIT_PATH).map_err(|e| Error::Io(format!("{FIT_PATH}: {e}")))?;
        SquareLaw::parse(&text, vdd).map_err(|e| e.within_file(FIT_PATH))
    }

    /// Switching threshold for the given device betas.
    pub fn vm(&self, beta_n: f64, beta_p: f64) -> f64 {
        let r = (beta_n / beta_p).sqrt();
        (self.vdd - self.vtp + self.vtn * r) / (1.0 + r)
    }

    /// Threshold of an inverter of these sizes (all lengths in nanometres).
    pub fn vm_of(&self, wn: Nm, ln: Nm, wp: Nm, lp: Nm) -> f64 {
        self.vm(self.kn * wn as f64 / ln as f64, self.kp * wp as f64 / lp as f64)
    }

    /// The beta ratio bn/bp that puts the threshold at `vm`.
    pub fn beta_ratio_for(&self, vm: f64) -> Result<f64> {
        if !(vm > self.vtn && vm < self.vdd - self.vtp) {
            return Err(Error::Design(format!(
                "a threshold of {vm} V lies outside the square-law range {} V to {} V",
                self.vtn,
                self.vdd - self.vtp
            )));
        }
        let r = (self.vdd - self.vtp - vm) / (vm - self.vtn);
        Ok(r * r)
    }

    /// Gate length of the fit, from its `l_um` line.
    pub fn fit_length(text: &str) -> Result<Nm> {
        let value = text
            .lines()
            .take_while(|line| !line.trim_start().starts_with('['))
            .filter_map(|line| line.split('#').next()?.split_once('='))
            .find(|(key, _)| key.trim() == "l_um")
            .map(|(_, value)| value.trim())
            .ok_or_else(|| Error::Design("fit has no l_um".into()))?;
        let um: f64 = value.parse().map_err(|_| Error::Design(format!("fit: l_um '{value}' is not a number")))?;
        if !um.is_finite() || um <= 0.0 {
            return Err(Error::Design(format!("fit: l_um '{value}' is not a length")));
        }
        Ok((um * 1000.0).round() as Nm)
    }

    /// Reads `key = number` lines (vtn, vtp, kn, kp) before the first table; other keys and
    /// comments are passed over.
    pub fn parse(text: &str, vdd: f64) -> Result<SquareLaw> {
        let mut values = [None; 4];
        let keys = ["vtn", "vtp", "kn", "kp"];
        for (number, line) in text.lines().enumerate() {
            let line = line.split('#').next().unwrap_or("").trim();
            if line.starts_with('[') {
                break;
            }
            if line.is_empty() {
                continue;
            }
            let Some((key, value)) = line.split_once('=') else {
                return Err(Error::Design(format!("fit line {}: no '=' in '{line}'", number + 1)));
            };
            if let Some(slot) = keys.iter().position(|k| *k == key.trim()) {
                let parsed: f64 = value.trim().parse().map_err(|_| {
                    Error::Design(format!("fit line {}: '{}' is not a number", number + 1, value.trim()))
                })?;
                if !parsed.is_finite() || parsed <= 0.0 {
                    return Err(Error::Design(format!("fit line {}: {key} must be positive", number + 1)));
                }
                values[slot] = Some(parsed);
            }
        }
        let get = |i: usize| values[i].ok_or_else(|| Error::Design(format!("fit has no {}", keys[i])));
        Ok(SquareLaw { vtn: get(0)?, vtp: get(1)?, kn: get(2)?, kp: get(3)?, vdd })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn example() -> SquareLaw {
        SquareLaw { vtn: 0.7, vtp: 0.7, kn: 60e-6, kp: 20e-6, vdd: 3.3 }
    }

    #[test]
    fn matches_a_worked_threshold() {
        // Equal betas and equal thresholds switch at VDD/2.
        let law = example();
        assert!((law.vm(1.0, 1.0) - 1.65).abs() < 1e-12);
        // bn/bp = 4: r = 2, VM = (3.3 - 0.7 + 1.4) / 3 = 1.3333 V.
        assert!((law.vm(4.0, 1.0) - 4.0 / 3.0).abs() < 1e-12);
        // Wn = 2 um, Wp = 6 um at 1 um: bn/bp = (60 * 2) / (20 * 6) = 1, so VDD/2.
        assert!((law.vm_of(2000, 1000, 6000, 1000) - 1.65).abs() < 1e-12);
        // A stronger nmos pulls the threshold down, a stronger pmos pushes it up.
        assert!(law.vm_of(3000, 1000, 6000, 1000) < 1.65);
        assert!(law.vm_of(2000, 1000, 7000, 1000) > 1.65);
    }

    #[test]
    fn inverts_its_own_threshold() {
        let law = example();
        for vm in [1.1, 1.45, 1.8] {
            let ratio = law.beta_ratio_for(vm).unwrap();
            assert!((law.vm(ratio, 1.0) - vm).abs() < 1e-12);
        }
        assert!(law.beta_ratio_for(0.7).is_err());
        assert!(law.beta_ratio_for(2.6).is_err());
    }

    #[test]
    fn reads_a_fit_and_refuses_garbled_ones() {
        let text = "# generated\nvtn = 0.61\nvtp = 0.72 # magnitude\nkn = 5.1e-5\nkp = 1.7e-5\nl_um = 1.0\n\n[w_2um]\nvtn = 0.5\n";
        let law = SquareLaw::parse(text, 3.3).unwrap();
        assert_eq!((law.vtn, law.vtp, law.kn, law.kp), (0.61, 0.72, 5.1e-5, 1.7e-5));
        assert!(SquareLaw::parse("vtn = 0.6\nvtp = 0.7\nkn = 1e-5\n", 3.3).is_err());
        assert!(SquareLaw::parse("vtn = abc\nvtp = 0.7\nkn = 1e-5\nkp = 1e-5\n", 3.3).is_err());
        assert!(SquareLaw::parse("vtn 0.6\n", 3.3).is_err());
        assert!(SquareLaw::parse("vtn = -0.6\nvtp = 0.7\nkn = 1e-5\nkp = 1e-5\n", 3.3).is_err());
        assert!(SquareLaw::parse("", 3.3).is_err());
        assert_eq!(SquareLaw::fit_length(text).unwrap(), 1000);
        assert_eq!(SquareLaw::fit_length("l_um = 1.5\n[w_2um]\nl_um = 2\n").unwrap(), 1500);
        assert!(SquareLaw::fit_length("[w_2um]\nl_um = 2\n").is_err());
        assert!(SquareLaw::fit_length("l_um = long\n").is_err());
        assert!(SquareLaw::fit_length("l_um = -1\n").is_err());
    }
}
