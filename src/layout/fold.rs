// ---------------------------------------------------------------------------
// fold.rs: split wide devices into fingers
// ---------------------------------------------------------------------------

use super::types::Finger;
use crate::error::{Error, Result};
use crate::netlist::{micrometres, Device, GRID_NM};

// Fingers share W as evenly as the 5 nm grid allows; the first fingers take the remainder.
pub fn fold(device: &Device, row_width_nm: i64) -> Result<Vec<Finger>> {
    let floor = device.polarity.floor_nm();
    let count = (device.width_nm + row_width_nm - 1) / row_width_nm;
    let steps = device.width_nm / GRID_NM;
    let base = steps / count;
    let extra = steps % count;
    let mut fingers = Vec::new();
    for index in 0..count {
        let width_nm = (base + if index < extra { 1 } else { 0 }) * GRID_NM;
        if width_nm < floor {
            return Err(Error::new(format!(
                "folding {} (W = {} um) into {} fingers gives {} um, under the {} um floor",
                device.name,
                micrometres(device.width_nm),
                count,
                micrometres(width_nm),
                micrometres(floor)
            )));
        }
        fingers.push(Finger {
            device: device.name.clone(),
            polarity: device.polarity,
            drain: device.drain.clone(),
            gate: device.gate.clone(),
            source: device.source.clone(),
            width_nm,
            length_nm: device.length_nm,
        });
    }
    Ok(fingers)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Polarity;

    fn device(polarity: Polarity, width_nm: i64) -> Device {
        Device {
            name: "XM1".into(),
            drain: "Y".into(),
            gate: "A".into(),
            source: "VGND".into(),
            body: "VNB".into(),
            polarity,
            width_nm,
            length_nm: 150,
            line: 1,
        }
    }

    #[test]
    fn keeps_total_width() {
        for width in [420, 1100, 1105, 2205, 3000, 3305] {
            let fingers = fold(&device(Polarity::N, width), 1100).unwrap();
            assert_eq!(fingers.iter().map(|finger| finger.width_nm).sum::<i64>(), width);
            assert!(fingers.iter().all(|finger| finger.width_nm <= 1100 && finger.width_nm % 5 == 0));
        }
    }

    #[test]
    fn refuses_fingers_under_floor() {
        // 0.835 um in rows of 0.8 um folds on the 5 nm grid into 0.42 and 0.415 um
        let error = fold(&device(Polarity::N, 835), 800).unwrap_err();
        assert!(error.message.contains("gives 0.415 um, under the 0.42 um floor"), "{}", error);
        assert!(fold(&device(Polarity::N, 840), 800).is_ok());
    }
}
