use std::ops::{Div, Mul, Sub};

use super::Complex;

/// A number that the elimination below can work in.
pub(crate) trait Scalar: Copy + Sub<Output = Self> + Mul<Output = Self> + Div<Output = Self> {
    fn zero() -> Self;
    fn magnitude(self) -> f64;
    fn is_finite(self) -> bool;
}

impl Scalar for f64 {
    fn zero() -> f64 {
        0.0
    }

    fn magnitude(self) -> f64 {
        self.abs()
    }

    fn is_finite(self) -> bool {
        f64::is_finite(self)
    }
}

impl Scalar for Complex {
    fn zero() -> Complex {
        Complex::real(0.0)
    }

    fn magnitude(self) -> f64 {
        self.abs()
    }

    fn is_finite(self) -> bool {
        self.re.is_finite() && self.im.is_finite()
    }
}

/// Gaussian elimination with partial pivoting. A singular system gives values that are not finite.
pub(crate) fn solve<T: Scalar, const N: usize>(mut a: [[T; N]; N], mut b: [T; N]) -> [T; N] {
    for pivot in 0..N {
        let best = (pivot..N)
            .max_by(|&p, &q| a[p][pivot].magnitude().total_cmp(&a[q][pivot].magnitude()))
            .unwrap_or(pivot);
        a.swap(pivot, best);
        b.swap(pivot, best);
        for row in pivot + 1..N {
            let factor = a[row][pivot] / a[pivot][pivot];
            for column in pivot..N {
                a[row][column] = a[row][column] - factor * a[pivot][column];
            }
            b[row] = b[row] - factor * b[pivot];
        }
    }
    let mut x = [T::zero(); N];
    for row in (0..N).rev() {
        let mut sum = b[row];
        for column in row + 1..N {
            sum = sum - a[row][column] * x[column];
        }
        x[row] = sum / a[row][row];
    }
    x
}

/// The solution, or None where the system is singular.
pub(crate) fn solved<T: Scalar, const N: usize>(a: [[T; N]; N], b: [T; N]) -> Option<[T; N]> {
    let x = solve(a, b);
    x.iter().all(|value| value.is_finite()).then_some(x)
}
