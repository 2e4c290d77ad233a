// Sample statistics of Monte Carlo figures

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};
use statrs::distribution::{ChiSquared, ContinuousCDF};

/// Confidence of the sigma interval.
pub const CONFIDENCE: f64 = 0.95;

/// Statistics of one figure over its samples, in the figure's own unit.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Summary {
    pub n: usize,
    pub nominal: f64,
    pub mean: f64,
    /// sample standard deviation, with n - 1
    pub sigma: f64,
    /// adjusted Fisher-Pearson skewness; zero when sigma is zero
    pub skewness: f64,
    /// 95 percent interval of sigma from the chi-square distribution
    pub sigma_low: f64,
    pub sigma_high: f64,
    /// (mean - nominal) in standard errors of the mean; zero when sigma is zero
    pub shift: f64,
}

impl Summary {
    /// Statistics of `values` against the nominal value.
    pub fn new(values: &[f64], nominal: f64) -> Result<Summary> {
        let n = values.len();
        if n < 2 {
            bail!("{n} samples: a sigma needs at least 2");
        }
        if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
            bail!("sample value {bad} is not a number");
        }
        if !nominal.is_finite() {
            bail!("nominal value {nominal} is not a number");
        }
        let count = n as f64;
        let mean = values.iter().sum::<f64>() / count;
        let m2 = values.iter().map(|v| (v - mean).powi(2)).sum::<f64>();
        let m3 = values.iter().map(|v| (v - mean).powi(3)).sum::<f64>();
        let sigma = (m2 / (count - 1.0)).sqrt();

        // skewness, adjusted for sample size
        let skewness = if m2 > 0.0 && n > 2 {
            let g1 = (m3 / count) / (m2 / count).powf(1.5);
            g1 * (count * (count - 1.0)).sqrt() / (count - 2.0)
        } else {
            0.0
        };

        // chi-square interval of sigma
        let dof = count - 1.0;
        let chi = ChiSquared::new(dof).map_err(|e| anyhow::anyhow!("chi-square with {dof} degrees: {e}"))?;
        let tail = (1.0 - CONFIDENCE) / 2.0;
        let sigma_low = sigma * (dof / chi.inverse_cdf(1.0 - tail)).sqrt();
        let sigma_high = sigma * (dof / chi.inverse_cdf(tail)).sqrt();

        let error = sigma / count.sqrt();
        let shift = if error > 0.0 { (mean - nominal) / error } else { 0.0 };
        Ok(Summary { n, nominal, mean, sigma, skewness, sigma_low, sigma_high, shift })
    }

    /// Late and early factors (mu + 3 sigma) / mu and (mu - 3 sigma) / mu of a delay or slew.
    pub fn factors(&self) -> Result<(f64, f64)> {
        if self.mean <= 0.0 {
            bail!("mean {} is not positive, so a delay factor has no meaning", self.mean);
        }
        Ok(((self.mean + 3.0 * self.sigma) / self.mean, (self.mean - 3.0 * self.sigma) / self.mean))
    }

    /// Late and early bounds mu + 3 sigma and mu - 3 sigma of a constraint.
    pub fn bounds(&self) -> (f64, f64) {
        (self.mean + 3.0 * self.sigma, self.mean - 3.0 * self.sigma)
    }

    /// The mean check: within 4 standard errors plus `floor` of the nominal value.
    pub fn mean_holds(&self, floor: f64) -> bool {
        (self.mean - self.nominal).abs() <= 4.0 * self.sigma / (self.n as f64).sqrt() + floor
    }
}

/// Sigma of a run against the sigma of a reference run: within `share` of the
/// reference or `floor`, whichever is larger.
pub fn sigma_holds(sigma: f64, reference: f64, share: f64, floor: f64) -> Result<bool> {
    if !sigma.is_finite() || !reference.is_finite() || sigma < 0.0 || reference < 0.0 {
        bail!("sigma {sigma} against {reference}: not a sigma");
    }
    Ok((sigma - reference).abs() <= (share * reference).max(floor))
}

#[cfg(test)]
mod tests {
    use super::*;

    // ten fixed values (ps); the expected figures are an independent calculation with mpmath at 40 digits
    const TEN: [f64; 10] = [81.2, 83.5, 80.9, 82.7, 84.1, 81.8, 79.6, 83.0, 82.2, 85.3];
    const NOMINAL: f64 = 82.45;

    fn close(a: f64, b: f64) {
        assert!((a - b).abs() <= 1e-12, "{a} against {b}");
    }

    #[test]
    fn ten_values_match_the_hand_figures() {
        let s = Summary::new(&TEN, NOMINAL).unwrap();
        assert_eq!(s.n, 10);
        close(s.mean, 82.43);
        close(s.sigma, 1.6626952683987392509);
        close(s.skewness, 0.041015703350933970233);
        close(s.sigma_low, 1.1436603436996302496);
        close(s.sigma_high, 3.0354334124158544043);
        close(s.shift, -0.038037970279590856972);
        let (late, early) = s.factors().unwrap();
        close(late, 1.0605129904791485837);
        close(early, 0.93948700952085141632);
        let (high, low) = s.bounds();
        close(high, 87.418085805196217753);
        close(low, 77.441914194803782247);
    }

    #[test]
    fn order_of_the_values_does_not_matter() {
        let mut reversed = TEN;
        reversed.reverse();
        let a = Summary::new(&TEN, NOMINAL).unwrap();
        let b = Summary::new(&reversed, NOMINAL).unwrap();
        close(a.sigma, b.sigma);
        close(a.skewness, b.skewness);
    }

    #[test]
    fn empty_single_and_garbled_samples_fail() {
        assert!(Summary::new(&[], 1.0).is_err());
        assert!(Summary::new(&[1.0], 1.0).is_err());
        assert!(Summary::new(&[1.0, f64::NAN, 2.0], 1.0).is_err());
        assert!(Summary::new(&[1.0, f64::INFINITY], 1.0).is_err());
        assert!(Summary::new(&[1.0, 2.0], f64::NAN).is_err());
    }

    #[test]
    fn two_samples_give_a_sigma() {
        let s = Summary::new(&[1.0, 3.0], 2.0).unwrap();
        close(s.sigma, 2f64.sqrt());
        assert_eq!(s.skewness, 0.0);
        assert!(s.sigma_low < s.sigma && s.sigma < s.sigma_high);
    }

    #[test]
    fn a_factor_of_a_mean_at_or_below_zero_fails() {
        assert!(Summary::new(&[-1.0, 1.0], 0.0).unwrap().factors().is_err());
        assert!(Summary::new(&[-3.0, -1.0], -2.0).unwrap().factors().is_err());
    }

    #[test]
    fn mean_check_just_inside_and_just_past_its_limit() {
        // sigma 2 over four samples: standard error 1, limit 4 + 0.5
        let values = [8.0, 10.0, 12.0, 10.0];
        let sigma = Summary::new(&values, 0.0).unwrap().sigma;
        let limit = 4.0 * sigma / 2.0 + 0.5;
        let mean = 10.0;
        assert!(Summary::new(&values, mean - limit + 1e-9).unwrap().mean_holds(0.5));
        assert!(!Summary::new(&values, mean - limit - 1e-9).unwrap().mean_holds(0.5));
        assert!(Summary::new(&values, mean + limit - 1e-9).unwrap().mean_holds(0.5));
        assert!(!Summary::new(&values, mean + limit + 1e-9).unwrap().mean_holds(0.5));
    }

    #[test]
    fn sigma_check_takes_the_larger_bound_in_both_orders() {
        // 30 percent of 10 ps is larger than 0.5 ps
        assert!(sigma_holds(12.99, 10.0, 0.3, 0.5).unwrap());
        assert!(!sigma_holds(13.01, 10.0, 0.3, 0.5).unwrap());
        assert!(sigma_holds(7.01, 10.0, 0.3, 0.5).unwrap());
        assert!(!sigma_holds(6.99, 10.0, 0.3, 0.5).unwrap());
        // 0.5 ps is larger than 30 percent of 1 ps
        assert!(sigma_holds(1.49, 1.0, 0.3, 0.5).unwrap());
        assert!(!sigma_holds(1.51, 1.0, 0.3, 0.5).unwrap());
        assert!(sigma_holds(0.51, 1.0, 0.3, 0.5).unwrap());
        assert!(!sigma_holds(0.49, 1.0, 0.3, 0.5).unwrap());
    }

    #[test]
    fn a_garbled_sigma_fails() {
        assert!(sigma_holds(f64::NAN, 1.0, 0.3, 0.5).is_err());
        assert!(sigma_holds(1.0, -1.0, 0.3, 0.5).is_err());
    }
}
