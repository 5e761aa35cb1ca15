use std::path::Path;

use plotters::prelude::*;

use crate::error::{setup, Result};

// counts of values in bins of the given width from zero; the last bin holds its upper edge
pub fn bins(values: &[f64], width: f64) -> Result<Vec<usize>> {
    if !(width > 0.0) {
        return setup(format!("a bin width of {width}"));
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite() || **value < 0.0) {
        return setup(format!("a histogram of errors cannot hold {bad}"));
    }
    let greatest = values.iter().cloned().fold(0.0, f64::max);
    let count = ((greatest / width).ceil() as usize).max(1);
    let mut counts = vec![0; count];
    for value in values {
        counts[((value / width).floor() as usize).min(count - 1)] += 1;
    }
    Ok(counts)
}

// percent errors with the median drawn as a line
pub fn write(path: &Path, title: &str, errors_pct: &[f64], median_pct: f64, width_pct: f64) -> Result<()> {
    let counts = bins(errors_pct, width_pct)?;
    let tallest = counts.iter().copied().max().unwrap_or(0).max(1);
    let right = counts.len() as f64 * width_pct;
    let failed = |error: &dyn std::fmt::Display| crate::error::Error::Setup(format!("{}: {error}", path.display()));

    let root = SVGBackend::new(path, (720, 420)).into_drawing_area();
    root.fill(&WHITE).map_err(|error| failed(&error))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", 18))
        .margin(12)
        .x_label_area_size(40)
        .y_label_area_size(50)
        .build_cartesian_2d(0.0..right, 0.0..(tallest as f64 * 1.1))
        .map_err(|error| failed(&error))?;
    chart
        .configure_mesh()
        .x_desc("error against the kit's entry (percent)")
        .y_desc("entries")
        .disable_mesh()
        .draw()
        .map_err(|error| failed(&error))?;

    let bars = counts.iter().enumerate().map(|(place, count)| {
        let left = place as f64 * width_pct;
        Rectangle::new([(left, 0.0), (left + width_pct, *count as f64)], BLUE.mix(0.5).filled())
    });
    chart.draw_series(bars).map_err(|error| failed(&error))?;
    let top = tallest as f64 * 1.05;
    chart
        .draw_series(std::iter::once(PathElement::new(vec![(median_pct, 0.0), (median_pct, top)], RED.stroke_width(2))))
        .map_err(|error| failed(&error))?
        .label(format!("median {median_pct:.2} percent"))
        .legend(|(x, y)| PathElement::new([(x, y), (x + 16, y)], RED.stroke_width(2)));
    chart.configure_series_labels().border_style(BLACK).background_style(WHITE).draw().map_err(|error| failed(&error))?;
    root.present().map_err(|error| failed(&error))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unequal_bins_keep_their_counts_in_both_orders() {
        assert_eq!(bins(&[0.5, 0.7, 1.2, 5.0], 2.0).unwrap(), vec![3, 0, 1]);
        assert_eq!(bins(&[5.0, 1.2, 0.7, 0.5], 2.0).unwrap(), vec![3, 0, 1]);
    }

    #[test]
    fn edges_fall_in_the_upper_bin_but_the_last() {
        assert_eq!(bins(&[2.0, 4.0], 2.0).unwrap(), vec![0, 2]);
        assert_eq!(bins(&[0.0], 2.0).unwrap(), vec![1]);
    }

    #[test]
    fn garbled_values_fail() {
        assert!(bins(&[1.0, f64::NAN], 2.0).is_err());
        assert!(bins(&[-1.0], 2.0).is_err());
        assert!(bins(&[1.0], 0.0).is_err());
    }

    #[test]
    fn writes_an_svg_with_the_median() {
        let path = std::env::temp_dir().join(format!("tilk-histogram-{}.svg", std::process::id()));
        write(&path, "test", &[1.0, 3.0, 3.5, 9.0], 3.25, 2.0).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert!(text.starts_with("<svg"));
        assert!(text.contains("median 3.25 percent"));
    }
}
