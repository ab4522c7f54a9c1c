use super::Complex;

/// Gaussian elimination with partial pivoting. A singular system gives values that are not finite.
pub(crate) fn solve<const N: usize>(mut a: [[f64; N]; N], mut b: [f64; N]) -> [f64; N] {
    for pivot in 0..N {
        let best = (pivot..N)
            .max_by(|&p, &q| a[p][pivot].abs().total_cmp(&a[q][pivot].abs()))
            .unwrap_or(pivot);
        a.swap(pivot, best);
        b.swap(pivot, best);
        for row in pivot + 1..N {
            let factor = a[row][pivot] / a[pivot][pivot];
            for column in pivot..N {
                a[row][column] -= factor * a[pivot][column];
            }
            b[row] -= factor * b[pivot];
        }
    }
    let mut x = [0.0; N];
    for row in (0..N).rev() {
        let mut sum = b[row];
        for column in row + 1..N {
            sum -= a[row][column] * x[column];
        }
        x[row] = sum / a[row][row];
    }
    x
}

/// Gaussian elimination with partial pivoting on a complex system.
pub(crate) fn solve_complex<const N: usize>(mut a: [[Complex; N]; N], mut b: [Complex; N]) -> [Complex; N] {
    for pivot in 0..N {
        let best = (pivot..N)
            .max_by(|&p, &q| a[p][pivot].abs().total_cmp(&a[q][pivot].abs()))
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
    let mut x = [Complex::real(0.0); N];
    for row in (0..N).rev() {
        let mut sum = b[row];
        for column in row + 1..N {
            sum = sum - a[row][column] * x[column];
        }
        x[row] = sum / a[row][row];
    }
    x
}
