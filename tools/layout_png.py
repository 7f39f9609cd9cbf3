import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds)
    if os.path.exists(args.layers):
        view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"made {args.png} from {args.gds}")


if __name__ == "__main__":
    main()
