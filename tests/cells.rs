use kabquadsizer::cells::{self, CellParams, MimunitParams, TgateParams};
use kabquadsizer::layout::mos::{draw_mos, GateSide, Mos, MosKind, MosNets};
use kabquadsizer::layout::{gds, lef, Cell, LayoutError};
use kabquadsizer::tech::Layer;

#[test]
fn tgate_netlist() {
    let view = cells::tgate(&TgateParams::default()).unwrap();
    assert_eq!(
        view.description.spice("generated"),
        "* generated\n\
         .subckt tgate a b g gb vdd vss\n\
         XMN b g a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n\
         XMP b gb a vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n\
         .ends tgate\n"
    );
}

#[test]
fn mimunit_netlist() {
    let view = cells::mimunit(&MimunitParams::default()).unwrap();
    assert_eq!(
        view.description.spice("generated"),
        "* generated\n\
         .subckt mimunit top bot\n\
         XC top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5\n\
         .ends mimunit\n"
    );
}

#[test]
fn fingers_are_written_one_to_a_line_with_alternating_source_and_drain() {
    let mut params = CellParams::default();
    params.set("tgate.wn=1.005").unwrap();
    let view = cells::tgate(&params.tgate).unwrap();
    assert!(view
        .description
        .spice("x")
        .contains("XMN b g a vss sky130_fd_pr__nfet_01v8 W=1.005 L=0.15\n"));

    let mos = Mos::new(MosKind::Nfet, 500, 150, 3).unwrap();
    let description = kabquadsizer::circuit::Description {
        name: "three".into(),
        ports: Vec::new(),
        elements: vec![kabquadsizer::circuit::Element::Mos {
            name: "M".into(),
            mos,
            nets: MosNets {
                drain: "d".into(),
                gate: "g".into(),
                source: "s".into(),
                body: "b".into(),
            },
        }],
    };
    let text = description.spice("x");
    assert!(
        text.contains("XM_0 d g s b sky130_fd_pr__nfet_01v8 W=0.5 L=0.15\n"),
        "{text}"
    );
    assert!(
        text.contains("XM_1 s g d b sky130_fd_pr__nfet_01v8 W=0.5 L=0.15\n"),
        "{text}"
    );
    assert!(
        text.contains("XM_2 d g s b sky130_fd_pr__nfet_01v8 W=0.5 L=0.15\n"),
        "{text}"
    );
}

#[test]
fn gds_is_the_same_byte_for_byte_and_reads_back() {
    let first = cells::all(&CellParams::default()).unwrap();
    let second = cells::all(&CellParams::default()).unwrap();
    for (a, b) in first.iter().zip(&second) {
        let bytes_a = gds::to_bytes(&gds::library(&a.description.name, &[a.layout.as_ref().unwrap()])).unwrap();
        let bytes_b = gds::to_bytes(&gds::library(&b.description.name, &[b.layout.as_ref().unwrap()])).unwrap();
        assert_eq!(bytes_a, bytes_b);

        let parsed = gds21::GdsLibrary::from_bytes(bytes_a.clone()).unwrap();
        assert_eq!(parsed.structs.len(), 1);
        assert_eq!(parsed.structs[0].name, a.description.name);
        let labels = parsed.structs[0]
            .elems
            .iter()
            .filter(|e| matches!(e, gds21::GdsElement::GdsTextElem(_)))
            .count();
        assert_eq!(labels, a.description.ports.len());
        assert_eq!(
            gds::to_bytes(&parsed).unwrap(),
            bytes_a,
            "{} changed on a round trip",
            a.description.name
        );
    }
}

#[test]
fn every_port_has_a_pin_on_metal_and_in_the_lef() {
    for view in cells::all(&CellParams::default()).unwrap() {
        let text = lef::to_text(&[view.layout.as_ref().unwrap()], "generated").unwrap();
        for port in &view.description.ports {
            let pin = view
                .layout
                .as_ref()
                .unwrap()
                .pins()
                .iter()
                .find(|p| p.name == port.name)
                .expect("a pin for every port");
            assert!(pin.layer.lef_name().is_some());
            assert!(
                text.contains(&format!("PIN {} ", port.name)),
                "{}: no LEF pin {}",
                view.description.name,
                port.name
            );
        }
        let bbox = view.layout.as_ref().unwrap().bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        let size = format!("SIZE {} BY {} ;", bbox.x1 as f64 / 1000.0, bbox.y1 as f64 / 1000.0);
        assert!(text.contains(&size), "{}: {size} missing", view.description.name);
    }
}

#[test]
fn mimunit_plates_are_where_the_kit_wants_them() {
    let view = cells::mimunit(&MimunitParams::default()).unwrap();
    let of = |layer: Layer| {
        view.layout
            .as_ref()
            .unwrap()
            .shapes()
            .iter()
            .filter(|s| s.layer == layer)
            .map(|s| s.rect)
            .collect::<Vec<_>>()
    };
    let capm = of(Layer::Capm);
    assert_eq!(capm.len(), 1);
    assert_eq!((capm[0].width(), capm[0].height()), (5000, 5000));
    assert_eq!(of(Layer::Met3)[0], capm[0].grow(140));
    let vias = of(Layer::Via3);
    assert_eq!(vias.len(), 144);
    assert!(vias.iter().all(|v| capm[0].grow(-140).contains(v)));
}

#[test]
fn multi_finger_transistor_is_drawn_without_a_refused_shape() {
    for kind in [MosKind::Nfet, MosKind::Pfet] {
        for (width, length, fingers, side) in [
            (420, 150, 1, GateSide::Top),
            (2000, 500, 4, GateSide::Bottom),
            (5000, 155, 2, GateSide::Top),
        ] {
            let mut cell = Cell::new("m");
            let mos = Mos::new(kind, width, length, fingers).unwrap();
            let nets = MosNets {
                drain: "d".into(),
                gate: "g".into(),
                source: "s".into(),
                body: "b".into(),
            };
            let shapes = draw_mos(&mut cell, &mos, &nets, 0, 0, side).unwrap();
            assert_eq!(shapes.contacts.len(), fingers + 1);
            let poly: i64 = cell.shapes().iter().filter(|s| s.layer == Layer::Poly).count() as i64;
            assert_eq!(poly, fingers as i64 + 1);
        }
    }
}

#[test]
fn bad_device_parameters_are_refused_with_the_reason() {
    let narrow = Mos::new(MosKind::Nfet, 415, 150, 1).unwrap_err();
    assert!(
        narrow.to_string().contains("under the kit's minimum of 0.42 um"),
        "{narrow}"
    );
    let short = Mos::new(MosKind::Pfet, 420, 145, 1).unwrap_err();
    assert!(short.to_string().contains("L = 0.145 um"), "{short}");
    assert!(Mos::new(MosKind::Pfet, 420, 150, 0).is_err());
    let unknown = "nfet_05v0_nvt".parse::<MosKind>().unwrap_err();
    assert!(matches!(unknown, LayoutError::Parameter(_)));
    assert!(
        unknown.to_string().contains("unknown device 'nfet_05v0_nvt'"),
        "{unknown}"
    );
    assert_eq!("sky130_fd_pr__pfet_01v8".parse::<MosKind>().unwrap(), MosKind::Pfet);

    let mut params = CellParams::default();
    assert!(params.set("tgate.wn=0.41").is_ok());
    assert!(cells::all(&params).is_err());
    let swapped = TgateParams {
        nmos: MosKind::Pfet,
        ..TgateParams::default()
    };
    assert!(cells::tgate(&swapped)
        .unwrap_err()
        .to_string()
        .contains("needs nfet_01v8"));
    assert!(cells::mimunit(&MimunitParams { side: 995 }).is_err());
    for garbled in [
        "tgate.wn",
        "tgate.wn=abc",
        "tgate.wn=-1",
        "tgate.wn=0.4205",
        "tgate.width=1",
        "tgate.nmos=nfet_5v",
    ] {
        assert!(CellParams::default().set(garbled).is_err(), "{garbled} was accepted");
    }
}

#[test]
fn tgate_draws_at_every_width_on_the_grid_near_the_minimum() {
    for step in 0..40 {
        let width = 420 + 5 * step;
        for params in [
            TgateParams {
                wn: width,
                ..TgateParams::default()
            },
            TgateParams {
                wp: width,
                ..TgateParams::default()
            },
            TgateParams {
                wn: width,
                wp: width,
                length: 155,
                ..TgateParams::default()
            },
        ] {
            cells::tgate(&params).unwrap_or_else(|e| panic!("{params:?}: {e}"));
        }
    }
}
